* Kokpeak receiver ranging pulse train
* ============================================================================
*  ranging.sp    Return pulse train over 50 uA ambient
* ============================================================================
.include ../spice/kokpeak_rx.spice
.include photodiode.spice

* ----------------------------------------------------------------------------
*  Receiver, photodiode and load
* ----------------------------------------------------------------------------
vground  vss      0    0
vsupply  vdd      vss  {vdd}
xpd      junction pd   vss  photodiode
xdut     pd out vdd vss kokpeak_rx
cload    out      vss  250f

* ----------------------------------------------------------------------------
*  Stimulus
* ----------------------------------------------------------------------------
* Eight 1 ns returns of 20 uA and 200 uA in turn, at uneven spacing so that
* a return placed one slot late cannot line up with the next one. The run
* starts from the operating point at 50 uA, with the DC-restore loop settled.
ipd      vss junction  dc 50u
ireturn1 vss junction  dc 0  pulse(0 20u  20n  100p 100p 900p)
ireturn2 vss junction  dc 0  pulse(0 200u 52n  100p 100p 900p)
ireturn3 vss junction  dc 0  pulse(0 20u  81n  100p 100p 900p)
ireturn4 vss junction  dc 0  pulse(0 200u 115n 100p 100p 900p)
ireturn5 vss junction  dc 0  pulse(0 20u  146n 100p 100p 900p)
ireturn6 vss junction  dc 0  pulse(0 200u 178n 100p 100p 900p)
ireturn7 vss junction  dc 0  pulse(0 20u  213n 100p 100p 900p)
ireturn8 vss junction  dc 0  pulse(0 200u 244n 100p 100p 900p)

* ----------------------------------------------------------------------------
*  Waveform and stimulus times for ranging.py
* ----------------------------------------------------------------------------
* Each return's time is the 50 % point of its leading edge, taken from the
* source itself.
.control
set num_threads=1
save v(out)
tran 1p 275n 0 5p

set wr_singlescale
set wr_vecnames
wrdata ranging_out.txt v(out)

echo return start_s amplitude_a > ranging_pulses.txt
foreach k 1 2 3 4 5 6 7 8
  let shape  = @ireturn{$k}[pulse]
  let start  = shape[2] + shape[3] / 2
  let height = shape[1]
  echo $k $&start $&height >> ranging_pulses.txt
end
.endc
.end
