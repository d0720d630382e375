* Kokpeak receiver pulse response
* ============================================================================
*  pulse.sp    Overshoot and undershoot for a 20 uA, 1 ns pulse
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
* 1 uA ambient and the 20 uA, 1 ns return (50 % points at 5.05 and 6.05 ns).
* A 6 ns pulse of the same height follows at 20 ns, and its last 2 ns give
* the settled top that the short pulse is judged against. It is kept short
* because the DC-restore loop, crossing over at up to 100 kHz, lets the top
* droop by up to 0.06 % a ns.
ipd      vss junction  dc 1u
ireturn  vss junction  dc 0  pulse(0 20u 5n  100p 100p 900p)
isettle  vss junction  dc 0  pulse(0 20u 20n 100p 100p 5.9n)

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------
* chain_ma is the chain's current at the operating point, the header's
* current less what the two replicas draw from vddc, as in the supply bench.
* Where the header regulates it follows the upper threshold, so its spread
* over the mismatch run is the threshold's.
.control
set num_threads=1
save v(out) @m.xdut.xrx.xsupply.xmheader.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xrx.xwell.xmref.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xrx.xwell.xmref_up.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xrx.xwell.xmreplica_n.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xrx.xwell.xmupper_n.msky130_fd_pr__nfet_01v8[id]
op
let replicas = @m.xdut.xrx.xwell.xmref.msky130_fd_pr__nfet_01v8[id]
+ + @m.xdut.xrx.xwell.xmref_up.msky130_fd_pr__nfet_01v8[id]
+ + @m.xdut.xrx.xwell.xmreplica_n.msky130_fd_pr__nfet_01v8[id]
+ + @m.xdut.xrx.xwell.xmupper_n.msky130_fd_pr__nfet_01v8[id]
let chain_ma = (abs(@m.xdut.xrx.xsupply.xmheader.msky130_fd_pr__pfet_01v8[id]) - replicas) * 1e3
print chain_ma

tran 1p 28n 0 5p
set wr_singlescale
set wr_vecnames
wrdata pulse_curve.txt v(out)

meas tran baseline avg v(out) from=2n   to=5n
meas tran top      avg v(out) from=24n  to=26n
meas tran lowest   min v(out) from=5n   to=16n
meas tran highest  max v(out) from=6.1n to=16n

let amplitude_mv  = (baseline - top) * 1e3
let overshoot     = 100 * (top - lowest) / (baseline - top)
let undershoot    = 100 * (highest - baseline) / (baseline - top)
let overshoot_pct = overshoot
if undershoot > overshoot
  let overshoot_pct = undershoot
end
print amplitude_mv overshoot undershoot

* The receiver is inverting, so a top above the baseline means no response.
if amplitude_mv > 1
  print overshoot_pct
else
  echo overshoot_pct is not printed because the output does not move down
end
.endc
.end
