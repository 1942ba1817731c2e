lunagap_filter block bench
* ------------------------------------------------------------------------------
* filter_block.sp   lunagap_filter response, settling and noise
* ------------------------------------------------------------------------------

* The corner's .lib lines, .temp, vdd and corner_temp come from corner.spice
* in the folder the deck is run from.
.include corner.spice
.include ../../ip/lunagap_filter.spice

.option seed=1
.option method=gear reltol=1e-4

* Step from 1.0 V to 1.1 V at 100 us
vin     in   0  dc 1.0  ac 1  pulse(1.0 1.1 100u 10n 10n 10m 20m)
xfilter in   out  0  lunagap_filter
cload   out  0  2p

* Probes for the part values. With out held at 0 V the DC current and the
* voltage at mid give R1 and R2, and the AC current into mid gives C1. With in
* and out tied, the resistors carry almost no current at 10 Hz, so the AC
* current there gives the whole capacitance.
vprobe_in   probe_in   0  dc 1  ac 1
xprobe      probe_in   probe_out  0  lunagap_filter
vprobe_out  probe_out  0  dc 0
vtied       tied       0  dc 1  ac 1
xtied       tied       tied       0  lunagap_filter

.control
set num_threads=1

* Results live in the const plot, so they outlive each analysis plot.
setplot const
let gain_dc = -1
let f3db = -1
let gain_10k = -1
let final = -1
let cross = -1
let peak = -1
let band = 0
let density_10k = -1
let integrated = -1
let current = -1
let mid_dc = -1
let r1_kohm = -1
let r2_kohm = -1
let omega = -1
let c1_pf = -1
let c2_pf = -1
let total_pf = -1
let tau1_us = -1
let tau2_us = -1
let ktc_uv = -1

* ------------------------------------------------------------------------------
* Part values
* ------------------------------------------------------------------------------

op
let current = i(vprobe_out)
let mid_dc = v(xprobe.mid)
destroy all
if current > 0 & mid_dc > 0
  let r1_kohm = (1 - mid_dc) / current / 1k
  let r2_kohm = mid_dc / current / 1k
end
if r1_kohm <= 0 | r2_kohm <= 0
  echo "FAILED resistor probe"
  set bench_failed
end
echo "r1_kohm = $&r1_kohm"
echo "r2_kohm = $&r2_kohm"

ac lin 1 10 10
let omega = 2 * pi * real(frequency)
let c1_pf = real((-i(vprobe_in) - i(vprobe_out)) / (j(omega) * v(xprobe.mid))) * 1e12
let total_pf = imag(-i(vtied)) / omega * 1e12
destroy all
if c1_pf > 0 & total_pf > c1_pf
  let c2_pf = total_pf - c1_pf
end
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "total_pf = $&total_pf"
if omega <= 0 | c1_pf <= 0 | c2_pf <= 0 | total_pf <= 0
  echo "FAILED capacitor probe"
  set bench_failed
end

* Section time constants, the second with the 2 pF load, and kT/C of C2 alone
if r1_kohm > 0 & r2_kohm > 0 & c1_pf > 0 & c2_pf > 0
  let tau1_us = r1_kohm * c1_pf * 1e-3
  let tau2_us = r2_kohm * (c2_pf + 2) * 1e-3
  let ktc_uv = sqrt(1.380649e-23 * (273.15 + corner_temp) / (c2_pf * 1e-12)) * 1e6
end
echo "tau1_us = $&tau1_us"
echo "tau2_us = $&tau2_us"
echo "ktc_c2_uv = $&ktc_uv"

* ------------------------------------------------------------------------------
* Response
* ------------------------------------------------------------------------------

save out
ac dec 100 10 1e6
meas ac gain_dc find vm(out) at=10
meas ac f3db when vdb(out)=-3 fall=1
meas ac gain_10k find vm(out) at=10e3
if gain_dc = -1
  echo "FAILED gain at 10 Hz not found"
  set bench_failed
end
if f3db = -1
  echo "FAILED -3 dB point not found"
  set bench_failed
end
if gain_10k = -1
  echo "FAILED gain at 10 kHz not found"
  set bench_failed
end
let f3db_khz = f3db / 1k
echo "gain_dc = $&gain_dc"
echo "f3db_khz = $&f3db_khz"
echo "gain_10k = $&gain_10k"

* ------------------------------------------------------------------------------
* Step settling to 1 %
* ------------------------------------------------------------------------------

* The response of two real poles is monotonic, so the last crossing of the 1 %
* band is its only crossing. The peak is checked all the same.
tran 0.1u 2.1m 0 1u
meas tran final find v(out) at=2.1m
meas tran peak max v(out) from=100u to=2.1m
let band = final - 0.01 * 0.1
meas tran cross when v(out)=$&band rise=last
if final = -1
  echo "FAILED final value not found"
  set bench_failed
end
if cross = -1
  echo "FAILED 1 % crossing not found"
  set bench_failed
end
if peak = -1
  echo "FAILED peak not found"
  set bench_failed
end
let settle_ms = (cross - 100u) * 1e3
let final_error_uv = (final - 1.1) * 1e6
let overshoot_uv = (peak - final) * 1e6
echo "settle_1pct_ms = $&settle_ms"
echo "final_error_uv = $&final_error_uv"
echo "overshoot_uv = $&overshoot_uv"
if abs(final - 1.1) > 0.1m
  echo "FAILED output did not reach the step within 0.1 mV by 2 ms"
  set bench_failed
end
if peak - final > 0.01 * 0.1
  echo "FAILED output overshoots the 1 % band"
  set bench_failed
end

* ------------------------------------------------------------------------------
* Noise with the 2 pF load
* ------------------------------------------------------------------------------

* meas does not work on noise plots, so the density is read at the sweep point
* that falls on 10 kHz, and its frequency is checked.
save all
noise v(out) vin dec 20 10 100e3
setplot noise1
if abs(frequency[60] / 10e3 - 1) < 1e-6
  let density_10k = onoise_spectrum[60]
end
setplot noise2
let integrated = onoise_total
if density_10k = -1
  echo "FAILED noise density at 10 kHz not found"
  set bench_failed
end
if integrated = -1
  echo "FAILED integrated noise not found"
  set bench_failed
end
let density_10k_nv = density_10k * 1e9
let integrated_uv = integrated * 1e6
echo "noise_10khz_nv = $&density_10k_nv"
echo "noise_10hz_100khz_uv = $&integrated_uv"
if density_10k <= 0
  echo "FAILED noise density not positive"
  set bench_failed
end

if $?bench_failed
  echo "bench_status = fail"
  quit 1
end
echo "bench_status = pass"
quit 0
.endc
.end
