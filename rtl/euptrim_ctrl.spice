*==================================================================================================
* euptrim_ctrl.spice  the controller in ngspice through d_cosim
*==================================================================================================
* The deck defines the model euptrim_ctrl_vvp, since only the deck knows where the build put the
* compiled controller. Outputs leave through the kit's sg13g2_buf_1 on DVDD, as the synthesised
* controller's output buffers would drive the macro's level shifters.
.subckt euptrim_ctrl clk rst_n cmp pd d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 trim4 trim5 trim6 cal cmpclk done pdo dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dvdd vss
.model euptrim_ctrl_in adc_bridge in_low={0.45*dvdd} in_high={0.55*dvdd} rise_delay=1p fall_delay=1p
.model euptrim_ctrl_out dac_bridge out_low=0 out_high={dvdd} t_rise=0.2n t_fall=0.2n input_load=1f

*---- bridges and the compiled controller
ain [clk rst_n cmp pd d7 d6 d5 d4 d3 d2 d1 d0]
+   [dclk drst_n dcmp dpd dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] euptrim_ctrl_in
actrl [dclk drst_n dcmp dpd dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0]
+     [ddone dcmpclk dcal dt6 dt5 dt4 dt3 dt2 dt1 dt0 dpdo ddl7 ddl6 ddl5 ddl4 ddl3 ddl2 ddl1 ddl0]
+     euptrim_ctrl_vvp
aout [ddone dcmpclk dcal dt6 dt5 dt4 dt3 dt2 dt1 dt0 dpdo ddl7 ddl6 ddl5 ddl4 ddl3 ddl2 ddl1 ddl0]
+    [adone acmpclk acal at6 at5 at4 at3 at2 at1 at0 apdo adl7 adl6 adl5 adl4 adl3 adl2 adl1 adl0]
+    euptrim_ctrl_out

*---- output buffers
xbdone   done   adone   dvdd vss sg13g2_buf_1
xbcmpclk cmpclk acmpclk dvdd vss sg13g2_buf_1
xbcal    cal    acal    dvdd vss sg13g2_buf_1
xbt6     trim6  at6     dvdd vss sg13g2_buf_1
xbt5     trim5  at5     dvdd vss sg13g2_buf_1
xbt4     trim4  at4     dvdd vss sg13g2_buf_1
xbt3     trim3  at3     dvdd vss sg13g2_buf_1
xbt2     trim2  at2     dvdd vss sg13g2_buf_1
xbt1     trim1  at1     dvdd vss sg13g2_buf_1
xbt0     trim0  at0     dvdd vss sg13g2_buf_1
xbpdo    pdo    apdo    dvdd vss sg13g2_buf_1
xbdl7    dl7    adl7    dvdd vss sg13g2_buf_1
xbdl6    dl6    adl6    dvdd vss sg13g2_buf_1
xbdl5    dl5    adl5    dvdd vss sg13g2_buf_1
xbdl4    dl4    adl4    dvdd vss sg13g2_buf_1
xbdl3    dl3    adl3    dvdd vss sg13g2_buf_1
xbdl2    dl2    adl2    dvdd vss sg13g2_buf_1
xbdl1    dl1    adl1    dvdd vss sg13g2_buf_1
xbdl0    dl0    adl0    dvdd vss sg13g2_buf_1
.ends euptrim_ctrl
