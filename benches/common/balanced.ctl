*==================================================================================================
* balanced.ctl  RUN with the balanced trim
*==================================================================================================
op
let dv = v(dvdd)
set hi = "$&dv"
alter vcal dc = 0
alter vt6 dc = $hi
alter vt5 dc = 0
alter vt4 dc = $hi
alter vt3 dc = $hi
alter vt2 dc = $hi
alter vt1 dc = $hi
alter vt0 dc = $hi
