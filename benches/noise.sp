* Kokpeak receiver input-referred noise
* ============================================================================
*  noise.sp    Input-referred noise current, 1 MHz to 2 GHz
* ============================================================================
.include ../spice/kokpeak_rx.spice
.include photodiode.spice

* ----------------------------------------------------------------------------
*  Receiver, photodiode and load
* ----------------------------------------------------------------------------
vground  vss      0    0
vsupply  vdd      vss  {vdd}
ipd      vss      junction  dc 1u  ac 1
xpd      junction pd   vss  photodiode
xdut     pd out vdd vss kokpeak_rx
cload    out      vss  250f

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------
* Keep the default sparse solver here, because KLU gives wrong .noise results.
* inoise_total is the rms input current over the band, so its average density
* is inoise_total / sqrt(2 GHz - 1 MHz).
.control
set num_threads=1
noise v(out) ipd lin 2000 1meg 2g

* Spot densities at 1 MHz, 100 MHz and 1 GHz (points 0, 99 and 999)
setplot noise1
let in_density_pa = inoise_spectrum * 1e12
set wr_singlescale
set wr_vecnames
wrdata noise_curve.txt in_density_pa
let in_1mhz_pa   = inoise_spectrum[0]   * 1e12
let in_100mhz_pa = inoise_spectrum[99]  * 1e12
let in_1ghz_pa   = inoise_spectrum[999] * 1e12
print frequency[99] frequency[999] frequency[1999]
print in_1mhz_pa in_100mhz_pa in_1ghz_pa

setplot noise2
let in_avg_pa = inoise_total / sqrt(2g - 1meg) * 1e12
print in_avg_pa
.endc
.end
