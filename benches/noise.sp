* Kokpeak receiver input-referred noise
* ============================================================================
*  noise.sp    Input-referred noise current and output rms noise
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
* is inoise_total / sqrt(2 GHz - 1 MHz). Two more sweeps up to 20 GHz, well
* past the response, give the rms noise that the comparator sees at the output.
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

* Output rms noise, 1 MHz to 20 GHz, by the trapezoid rule on two even grids.
* The output density rises about four times below 10 MHz, so the first grid
* steps 1 MHz up to 100 MHz and the second 10 MHz. onoise_total is not used,
* because it read nan with the chain on an ideal supply of its own.
noise v(out) ipd lin 100 1meg 100meg
setplot noise3
let density2 = onoise_spectrum * onoise_spectrum
let last     = length(density2) - 1
let area     = (frequency[last] - frequency[0]) / last * (mean(density2) * (last + 1) - (density2[0] + density2[last]) / 2)
print frequency[0] frequency[last]

noise v(out) ipd lin 1991 100meg 20g
setplot noise5
let density2 = onoise_spectrum * onoise_spectrum
let last     = length(density2) - 1
let area     = (frequency[last] - frequency[0]) / last * (mean(density2) * (last + 1) - (density2[0] + density2[last]) / 2)
print frequency[0] frequency[last]

let out_rms_mv = sqrt(noise3.area + noise5.area) * 1e3
print out_rms_mv
.endc
.end
