opamp_dev: gm/ID of the input and output devices
vd d 0 0.5
vg g 0 1.2
is s 0 dc -20u
xmp d g s s sg13_hv_pmos w=40u l=4u
vdn dn 0 1.8
ig 0 gn dc 20u
xmn gn gn 0 0 sg13_hv_nmos w=22u l=7u
.control
op
print @n.xmp.nsg13_hv_pmos[gm] v(s)
.endc
.end
