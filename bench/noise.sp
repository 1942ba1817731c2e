lunagap noise: output noise at the trimmed code
* ------------------------------------------------------------------------------
* noise.sp   output noise density and 10 Hz to 100 kHz total
* ------------------------------------------------------------------------------

* supply, 10 ohm source impedance
vsup   vsup  0     dc {vdd} ac 1
rsup   vsup  vdd   10
.include $ROOT/bench/pins.inc

.include $ROOT/bench/trim_search.inc

.control
set num_threads=1
option temp = $corner_temp
noise v(vref) vsup dec 20 10 100k
let integrated_uv = 1e6 * onoise_total
print integrated_uv
setplot previous

* 20 points a decade from 10 Hz put 10 kHz at index 60
if abs(frequency[60] / 1e4 - 1) < 1e-6
  let density_10k_nv = 1e9 * onoise_spectrum[60]
  print density_10k_nv
else
  echo "noise: no point at 10 kHz"
end

* spectrum for the datasheet
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt onoise_spectrum
.endc
.end
