* Kokpeak two-channel receiver on its package
* ============================================================================
*  crosstalk.sp    Crosstalk, supply drops, bandwidth and walk on the package
* ============================================================================
.include ../spice/kokpeak_rx2.spice
.include photodiode.spice
.include package.spice

* ----------------------------------------------------------------------------
*  Receiver on its package
* ----------------------------------------------------------------------------
* As in the channels bench: each channel's supply through pads of its own,
* photodiodes and loads on the channel's on-chip vss.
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
* The start channel takes a 2 mA, 1 ns pulse at 5 ns and a 200 uA one at
* 60 ns. The walk sources are switched on for the second run alone: returns
* of 20 uA to 2 mA on the return channel, 30 ns apart, each 50 % point 50 ps
* after its start.
ipd_start        vss_start   junction_start   dc 1u  ac 0
ipd_return       vss_return  junction_return  dc 1u  ac 0
ioverload        vss_start   junction_start   dc 0  pulse(0 2m   5n  100p 100p 900p)
isecond          vss_start   junction_start   dc 0  pulse(0 200u 60n 100p 100p 900p)
iwalk1           vss_return  junction_return  dc 0  pulse(0 0 5n   100p 100p 900p)
iwalk2           vss_return  junction_return  dc 0  pulse(0 0 35n  100p 100p 900p)
iwalk3           vss_return  junction_return  dc 0  pulse(0 0 65n  100p 100p 900p)
iwalk4           vss_return  junction_return  dc 0  pulse(0 0 95n  100p 100p 900p)
iwalk5           vss_return  junction_return  dc 0  pulse(0 0 125n 100p 100p 900p)
iwalk6           vss_return  junction_return  dc 0  pulse(0 0 155n 100p 100p 900p)
iwalk7           vss_return  junction_return  dc 0  pulse(0 0 185n 100p 100p 900p)

* ----------------------------------------------------------------------------
*  Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(out_start) v(out_return) v(vdd_start) v(vss_start) v(vdd_return) v(vss_return)
+ v(board_start) v(board_return) v(xdut.xstart.xrx.vddc) v(xdut.xreturn.xrx.vddc)

setplot new
set summary = $curplot

* Supply drops. The header drop is read from the channel's on-chip vdd, and
* the package drop is what both pads take from the board supply.
op
let drop_start   = (v(vdd_start) - v(xdut.xstart.xrx.vddc)) * 1e3
let drop_return  = (v(vdd_return) - v(xdut.xreturn.xrx.vddc)) * 1e3
let pads_start   = (v(board_start) - v(vdd_start) + v(vss_start)) * 1e3
let pads_return  = (v(board_return) - v(vdd_return) + v(vss_return)) * 1e3
set op_run = $curplot

* Bandwidth of each channel on its pads, where the package's drop lowers
* the supply that the chain sees
foreach side start return
  alter ipd_{$side} acmag = 1
  ac dec 100 10meg 20g
  let zt_db  = db(v(out_{$side}) - v(vss_{$side}))
  meas ac zt_ref  find zt_db at=100meg
  let zt_rel = zt_db - zt_ref
  meas ac f_{$side} when zt_rel=-3 fall=1 from=100meg
  set bw_{$side}_run = $curplot
  alter ipd_{$side} acmag = 0
end

* Crosstalk and the start channel's own ring. The ring is the start
* output's largest error from 3 ns after the 2 mA pulse ends until the
* 200 uA pulse, as the overload row reads it on an ideal supply.
tran 5p 100n 0 20p
let quiet  = v(out_return) - v(vss_return)
let loud   = v(out_start) - v(vss_start)
let rail   = v(vdd_start) - v(vss_start)
meas tran quiet_base avg quiet from=2n  to=5n
meas tran quiet_low  min quiet from=5n  to=100n
meas tran quiet_high max quiet from=5n  to=100n
meas tran loud_base  avg loud  from=2n  to=5n
meas tran loud_low   min loud  from=9.1n to=59n
meas tran loud_high  max loud  from=9.1n to=59n
meas tran rail_base  avg rail  from=2n  to=5n
meas tran rail_low   min rail  from=5n  to=100n
meas tran rail_high  max rail  from=5n  to=100n
let crosstalk = (quiet_base - quiet_low)
if quiet_high - quiet_base > crosstalk
  let crosstalk = quiet_high - quiet_base
end
let ring = loud_base - loud_low
if loud_high - loud_base > ring
  let ring = loud_high - loud_base
end
let crosstalk_mv = crosstalk * 1e3
let ring_mv      = ring * 1e3
let rail_pp_mv   = (rail_high - rail_low) * 1e3
set crosstalk_run = $curplot

* Walk: the first 50 % crossing of each return's own peak excursion, each
* against the baseline just before it
alter ioverload pulse = [ 0 0 5n 100p 100p 900p ]
alter isecond   pulse = [ 0 0 60n 100p 100p 900p ]
alter iwalk1    pulse = [ 0 20u  5n   100p 100p 900p ]
alter iwalk2    pulse = [ 0 50u  35n  100p 100p 900p ]
alter iwalk3    pulse = [ 0 100u 65n  100p 100p 900p ]
alter iwalk4    pulse = [ 0 200u 95n  100p 100p 900p ]
alter iwalk5    pulse = [ 0 500u 125n 100p 100p 900p ]
alter iwalk6    pulse = [ 0 1m   155n 100p 100p 900p ]
alter iwalk7    pulse = [ 0 2m   185n 100p 100p 900p ]
tran 5p 212n 0 10p
let echo = v(out_return) - v(vss_return)
foreach k 1 2 3 4 5 6 7
  let start  = 5n + ({$k} - 1) * 30n
  let before = start - 3n
  let after  = start + 8n
  meas tran walk_base_{$k} avg echo from=$&before to=$&start
  meas tran walk_peak_{$k} min echo from=$&start  to=$&after
  let half = (walk_base_{$k} + walk_peak_{$k}) / 2
  meas tran walk_cross_{$k} when echo=half fall=1 from=$&start
  let walk_delay_{$k} = (walk_cross_{$k} - start - 50p) * 1e12
end
let walk_delays = vector(7)
let walk_delays[0] = walk_delay_1
let walk_delays[1] = walk_delay_2
let walk_delays[2] = walk_delay_3
let walk_delays[3] = walk_delay_4
let walk_delays[4] = walk_delay_5
let walk_delays[5] = walk_delay_6
let walk_delays[6] = walk_delay_7
let walk = vecmax(walk_delays) - vecmin(walk_delays)
set walk_run = $curplot

setplot $summary
let drop_start_mv    = {$op_run}.drop_start
let drop_return_mv   = {$op_run}.drop_return
let package_start_mv  = {$op_run}.pads_start
let package_return_mv = {$op_run}.pads_return
let drop_mv = drop_start_mv
if drop_return_mv > drop_mv
  let drop_mv = drop_return_mv
end
let bw_start_ghz     = {$bw_start_run}.f_start / 1e9
let bw_return_ghz    = {$bw_return_run}.f_return / 1e9
let bw_ghz = bw_start_ghz
if bw_return_ghz < bw_ghz
  let bw_ghz = bw_return_ghz
end
let crosstalk_mv     = {$crosstalk_run}.crosstalk_mv
let start_ring_mv    = {$crosstalk_run}.ring_mv
let start_rail_pp_mv = {$crosstalk_run}.rail_pp_mv
let delay_20ua_ps    = {$walk_run}.walk_delay_1
let delay_50ua_ps    = {$walk_run}.walk_delay_2
let delay_100ua_ps   = {$walk_run}.walk_delay_3
let delay_200ua_ps   = {$walk_run}.walk_delay_4
let delay_500ua_ps   = {$walk_run}.walk_delay_5
let delay_1ma_ps     = {$walk_run}.walk_delay_6
let delay_2ma_ps     = {$walk_run}.walk_delay_7
let walk_ps          = {$walk_run}.walk
print drop_start_mv drop_return_mv package_start_mv package_return_mv drop_mv
print bw_start_ghz bw_return_ghz bw_ghz
print crosstalk_mv start_ring_mv start_rail_pp_mv
print delay_20ua_ps delay_50ua_ps delay_100ua_ps delay_200ua_ps delay_500ua_ps delay_1ma_ps delay_2ma_ps
print walk_ps
.endc
.end
