*==================================================================================================
* sar_search.ctl  the calibration search as operating points
*==================================================================================================
* Each step keeps the bit on trial when OUT > VMID, as euptrim_ctrl does, b5 first and h last; the
* bits kept are left in k0..k6 and DVDD in the shell variable hi.
op
let dv = v(dvdd)
set hi = "$&dv"
let k5 = v(out) gt v(xdut.vmid)
set k5 = "$&k5"
if $k5 = 0
  alter vt5 dc = 0
end
alter vt4 dc = $hi
op
let k4 = v(out) gt v(xdut.vmid)
set k4 = "$&k4"
if $k4 = 0
  alter vt4 dc = 0
end
alter vt3 dc = $hi
op
let k3 = v(out) gt v(xdut.vmid)
set k3 = "$&k3"
if $k3 = 0
  alter vt3 dc = 0
end
alter vt2 dc = $hi
op
let k2 = v(out) gt v(xdut.vmid)
set k2 = "$&k2"
if $k2 = 0
  alter vt2 dc = 0
end
alter vt1 dc = $hi
op
let k1 = v(out) gt v(xdut.vmid)
set k1 = "$&k1"
if $k1 = 0
  alter vt1 dc = 0
end
alter vt0 dc = $hi
op
let k0 = v(out) gt v(xdut.vmid)
set k0 = "$&k0"
if $k0 = 0
  alter vt0 dc = 0
end
alter vt6 dc = $hi
op
let k6 = v(out) gt v(xdut.vmid)
set k6 = "$&k6"
if $k6 = 0
  alter vt6 dc = 0
end
