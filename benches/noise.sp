euptrim noise: output noise at code 128 in RUN after calibration, 10 Hz to 1 MHz
*==================================================================================================
* noise.sp  output noise density and integrated noise
*==================================================================================================
* ngspice's devices are silent in transient, so the figure is a small-signal .noise of the DAC in
* RUN, where the calibration's clocked circuits are idle. VREF's source is noiseless, so the figure
* is the macro's own: ladder, switches, bias and buffer.
.include $ROOT/ip/euptrim.sp
.include $ROOT/ip/eu_core.sp
.include $ROOT/benches/common/supplies.inc
.include $ROOT/benches/common/code_dc.inc
.include $ROOT/benches/common/trim_dc.inc
.include $ROOT/benches/common/macro.inc
* KLU gives wrong .noise results in this ngspice, so the Sparse solver is set here whatever the
* build's default.
.option sparse
.control
.include $ROOT/benches/common/sar_search.ctl

*---- RUN at code 128
* noise finds no operating point from scratch here, so it starts from the one of op
alter vcal dc = 0
alter @vvref[acmag] = 1
op
noise v(out) vvref dec 20 10 1meg

*---- integrated noise, then the density at 1 kHz and 100 kHz
let noise_uv = 1e6*onoise_total
let noise_lsb = onoise_total/9.375e-3
set noise_uv = "$&noise_uv"
set noise_lsb = "$&noise_lsb"
setplot previous
wrdata noise_spectrum.txt onoise_spectrum
let at_1k = abs(frequency/1e3 - 1) lt 1e-6
let at_100k = abs(frequency/1e5 - 1) lt 1e-6
let points = length(frequency)*(mean(at_1k) + mean(at_100k))
let noise_1k_nv = 1e9*length(frequency)*mean(at_1k*onoise_spectrum)
let noise_100k_nv = 1e9*length(frequency)*mean(at_100k*onoise_spectrum)
if abs(points - 2) gt 0.5
  echo "noise: the sweep holds no point at 1 kHz or 100 kHz"
else
  echo "noise_lsb = $noise_lsb"
  echo "noise_uv = $noise_uv"
  echo "noise_1k_nv = $&noise_1k_nv"
  echo "noise_100k_nv = $&noise_100k_nv"
end
.endc
.end
