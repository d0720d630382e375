* Kokpeak two-channel receiver ranging pulse train
* ============================================================================
*  ranging2.sp    Start and return pulse trains on the two channels
* ============================================================================
.include ../spice/kokpeak_rx2.spice
.include photodiode.spice
.include package.spice

* ----------------------------------------------------------------------------
*  Receiver on its package
* ----------------------------------------------------------------------------
vground          board_vss     0          0
vsupply_start    board_start   board_vss  {vdd}
vsupply_return   board_return  board_vss  {vdd}
xpad_vdd_start   board_start   vdd_start  package
xpad_vss_start   board_vss     vss_start  package
xpad_vdd_return  board_return  vdd_return package
xpad_vss_return  board_vss     vss_return package

xdut   pd_start pd_return out_start out_return vdd_start vss_start vdd_return vss_return kokpeak_rx2
xpd_start        junction_start  pd_start  vss_start  photodiode
xpd_return       junction_return pd_return vss_return photodiode
cload_start      out_start   vss_start   250f
cload_return     out_return  vss_return  250f

* ----------------------------------------------------------------------------
*  Stimulus
* ----------------------------------------------------------------------------
* Eight shots over 50 uA ambient on both channels. The start channel sees
* the laser's own light, 200 uA and 2 mA in turn, and the return channel the
* echo, 20 uA and 200 uA in turn, after flight times of 3.3 to 13.3 ns that
* follow no pattern.
ipd_start        vss_start   junction_start   dc 50u
ipd_return       vss_return  junction_return  dc 50u
istart1          vss_start   junction_start   dc 0  pulse(0 200u 20n    100p 100p 900p)
istart2          vss_start   junction_start   dc 0  pulse(0 2m   52n    100p 100p 900p)
istart3          vss_start   junction_start   dc 0  pulse(0 200u 81n    100p 100p 900p)
istart4          vss_start   junction_start   dc 0  pulse(0 2m   115n   100p 100p 900p)
istart5          vss_start   junction_start   dc 0  pulse(0 200u 146n   100p 100p 900p)
istart6          vss_start   junction_start   dc 0  pulse(0 2m   178n   100p 100p 900p)
istart7          vss_start   junction_start   dc 0  pulse(0 200u 213n   100p 100p 900p)
istart8          vss_start   junction_start   dc 0  pulse(0 2m   244n   100p 100p 900p)
ireturn1         vss_return  junction_return  dc 0  pulse(0 20u  26.7n  100p 100p 900p)
ireturn2         vss_return  junction_return  dc 0  pulse(0 200u 65.3n  100p 100p 900p)
ireturn3         vss_return  junction_return  dc 0  pulse(0 20u  84.3n  100p 100p 900p)
ireturn4         vss_return  junction_return  dc 0  pulse(0 200u 125n   100p 100p 900p)
ireturn5         vss_return  junction_return  dc 0  pulse(0 20u  151n   100p 100p 900p)
ireturn6         vss_return  junction_return  dc 0  pulse(0 200u 186.3n 100p 100p 900p)
ireturn7         vss_return  junction_return  dc 0  pulse(0 20u  224.7n 100p 100p 900p)
ireturn8         vss_return  junction_return  dc 0  pulse(0 200u 248n   100p 100p 900p)

* ----------------------------------------------------------------------------
*  Waveforms and stimulus times for ranging.py
* ----------------------------------------------------------------------------
* Each output is written against its channel's on-chip vss. Each pulse's
* time is the 50 % point of its leading edge, taken from the source itself.
.control
set num_threads=1
save v(out_start) v(out_return) v(vss_start) v(vss_return)
tran 2p 260n 0 10p

set wr_singlescale
set wr_vecnames
let start_out  = v(out_start) - v(vss_start)
let return_out = v(out_return) - v(vss_return)
wrdata ranging_start_out.txt start_out
wrdata ranging_return_out.txt return_out

echo return start_s amplitude_a > ranging_start_pulses.txt
echo return start_s amplitude_a > ranging_return_pulses.txt
foreach k 1 2 3 4 5 6 7 8
  let shape  = @istart{$k}[pulse]
  let start  = shape[2] + shape[3] / 2
  let height = shape[1]
  echo $k $&start $&height >> ranging_start_pulses.txt
  let shape  = @ireturn{$k}[pulse]
  let start  = shape[2] + shape[3] / 2
  let height = shape[1]
  echo $k $&start $&height >> ranging_return_pulses.txt
end
.endc
.end
