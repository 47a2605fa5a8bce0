* RUN with the balanced trim (c = 31, h = 1), control lines after macro.inc: for benches whose figure
* does not depend on the trim. Leaves the shell variable `hi` (DVDD).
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
