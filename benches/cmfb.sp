cmfb: common-mode loop gain of every filter node and of the replica, by a Tian probe
.include build/gm_cell.spice
.include build/bias_gen.spice
.include build/tune_gen.spice
.include build/cal_ladder.spice
.include build/integrator.spice
.include build/comparator.spice
.include build/replica_park.spice
.include spice/filter.spice
.include spice/cal.spice

.param code=32
.param run_on=1 drive_on=1 flip_on=0 hold_on=0

* references as the IP sees them
vdd vdd 0 {vdd}
iref 0 ibias 10u
rref ibias 0 20meg
vrefsrc vrefs 0 0.9
rref2 vrefs vref 50
itune itune 0 {4u + code*0.25u}
rtune itune 0 20meg
xbias ibias vcm ibdac vbp vbpt vbpc vbn vbnc vbt vbs cmr vdd 0 bias_gen
rdac ibdac 0 70k
xtune itune vtn vtp vtune vdd 0 tune_gen
xladder vref vcm vrp vrn vthp vthn 0 cal_ladder

* bias and tune lines, wired past all seven cells as in the IP
cw_vbp vbp 0 60f
cw_vbpt vbpt 0 60f
cw_vbt vbt 0 60f
cw_vbs vbs 0 60f
cw_cmr cmr 0 60f
cw_vbpc vbpc 0 60f
cw_vbn vbn 0 60f
cw_vbnc vbnc 0 60f
cw_vtn vtn 0 60f
cw_vtp vtp 0 60f
cw_vcm vcm 0 20f

* filter with its input at rest through the front end
vinp inps 0 0.45
vinn inns 0 0.45
rinp inps inp 1k
rinn inns inn 1k
xfilter inp inn n1p n1n n2p n2n outp outn s1p s1n s2p s2n s3p s3n
+ vbp vbpt vbpc vbn vbnc vbt vbs cmr vtn vtp vdd 0 filter
cadcp outp 0 0.5p
cadcn outn 0 0.5p

* replica with the integrator held in one phase by DC controls
vrun run 0 {run_on*vdd}
vrunb run_b 0 {(1-run_on)*vdd}
vdrive drive 0 {drive_on*vdd}
vdriveb drive_b 0 {(1-drive_on)*vdd}
vflip flip 0 {flip_on*vdd}
vflipb flip_b 0 {(1-flip_on)*vdd}
vhold hold 0 {hold_on*vdd}
vholdb hold_b 0 {(1-hold_on)*vdd}
vlatch latch 0 0
vlatchb latch_b 0 {vdd}
* An integrating state has no DC solution: the reference current would drive the replica
* outputs apart to the rails. This differential resistor holds them near mid-window and,
* being balanced, leaves the common-mode loop alone.
rmid gop gon 10k
xcal vcm vrp vrn vthp vthn gop gon rsp rsn run run_b drive drive_b flip flip_b hold hold_b
+ latch latch_b q vbp_replica vbpt vbpc_replica vbn_replica vbnc_replica vbt_replica vbs_replica cmr
+ vtn_replica vtp_replica vdd 0 cal

* the replica's bias lines through its power-down switches, held on as in the search
vpark park 0 0
vparkb park_b 0 {vdd}
xpark park park_b vbp vbpc vtp vbn vbnc vbt vbs vtn
+ vbp_replica vbpc_replica vtp_replica vbn_replica vbnc_replica vbt_replica vbs_replica vtn_replica
+ gop gon vdd 0 replica_park
cw_vbp_replica vbp_replica 0 10f
cw_vbpc_replica vbpc_replica 0 10f
cw_vtp_replica vtp_replica 0 10f
cw_vbn_replica vbn_replica 0 10f
cw_vbnc_replica vbnc_replica 0 10f
cw_vbt_replica vbt_replica 0 10f
cw_vbs_replica vbs_replica 0 10f
cw_vtn_replica vtn_replica 0 10f

* One probe pair a loop, from each node into its sense lines. The voltage run drives
* both lines in phase, the current run injects into both nodes in phase.
vp1p s1p n1p dc 0 ac 0
vp1n s1n n1n dc 0 ac 0
ip1p 0 n1p dc 0 ac 0
ip1n 0 n1n dc 0 ac 0
vp2p s2p n2p dc 0 ac 0
vp2n s2n n2n dc 0 ac 0
ip2p 0 n2p dc 0 ac 0
ip2n 0 n2n dc 0 ac 0
vp3p s3p outp dc 0 ac 0
vp3n s3n outn dc 0 ac 0
ip3p 0 outp dc 0 ac 0
ip3n 0 outn dc 0 ac 0
vp4p rsp gop dc 0 ac 0
vp4n rsn gon dc 0 ac 0
ip4p 0 gop dc 0 ac 0
ip4n 0 gon dc 0 ac 0

.option klu

.control
set num_threads=1
* The sweep must end at least a decade above the highest frequency at which a loop has gain
set sweep_end = 2g
let worst_margin = 1000
let worst_gain = 1000
let crossed = 0
let missed = 0
let loop = 1
while loop le 6
  if loop = 1
    set name = n1
    set nodep = n1p
    set noden = n1n
    set sensep = s1p
    set sensen = s1n
    set probe = 1
  end
  if loop = 2
    set name = n2
    set nodep = n2p
    set noden = n2n
    set sensep = s2p
    set sensen = s2n
    set probe = 2
  end
  if loop = 3
    set name = n3
    set nodep = outp
    set noden = outn
    set sensep = s3p
    set sensen = s3n
    set probe = 3
  end
  if loop = 4
    set name = replica_integrate
    set nodep = gop
    set noden = gon
    set sensep = rsp
    set sensen = rsn
    set probe = 4
  end
  if loop = 5
    set name = replica_flipped
    alterparam flip_on=1
    reset
  end
  if loop = 6
    set name = replica_hold
    alterparam drive_on=0
    alterparam hold_on=1
    reset
  end
  set vprobep = vp{$probe}p
  set vproben = vp{$probe}n
  set iprobep = ip{$probe}p
  set iproben = ip{$probe}n

  * voltage injection
  alter $vprobep acmag=1
  alter $vproben acmag=1
  ac dec 20 1k $sweep_end
  let tv = -(v($nodep)+v($noden))/(v($sensep)+v($sensen))
  set voltage_plot = $curplot

  * current injection
  alter $vprobep acmag=0
  alter $vproben acmag=0
  alter $iprobep acmag=1
  alter $iproben acmag=1
  ac dec 20 1k $sweep_end
  alter $iprobep acmag=0
  alter $iproben acmag=0

  * Tian's T with the current ratio (2-iload)/iload multiplied out, so that an open
  * loop (no current into the sense lines) gives T = 0 rather than a division by zero.
  * The magnitude is floored at -200 dB because db() of an exact zero is an error.
  let iload = -(i($vprobep)+i($vproben))
  let tv = {$voltage_plot}.tv
  let t = (tv*(2-iload)-iload)/(tv*iload+2+iload)
  let tdb = db(mag(t)+1e-10)
  let tph = 180/pi*cph(t)

  * low-frequency gain, which an open loop loses
  meas ac lf_gain_{$name}_db find tdb at=10k
  let gain = lf_gain_{$name}_db
  if gain lt const.worst_gain
    let const.worst_gain = gain
  end

  * Unity-gain crossing. A failed measure keeps an old value, so each one is preset
  * and a loop that never crosses prints no margin.
  let fu_{$name} = -1
  meas ac fu_{$name} when tdb=0 fall=1
  let crossing = fu_{$name}

  * A loop with gain at 10 kHz must cross inside the sweep, and stay below 0 dB for the
  * last decade of it. Either miss fails the bench, since the worst margin would be unknown.
  let reach = vecmax((tdb ge 0)*real(frequency))
  if gain gt 0
    if crossing le 0
      echo "Error: cmfb loop $name keeps its gain above 0 dB up to the end of the sweep"
      let const.missed = const.missed + 1
    else
      if reach gt $sweep_end/10
        let reach_mhz = reach/1e6
        echo "Error: cmfb loop $name has gain up to $&reach_mhz MHz, less than a decade below the end of the sweep"
        let const.missed = const.missed + 1
      end
    end
  end
  if crossing gt 0
    meas ac phase_at_fu_{$name} find tph at=crossing
    let margin = 180 + phase_at_fu_{$name}
    let fu_mhz = crossing/1e6
    echo "pm_{$name}_deg = $&margin"
    echo "fu_{$name}_mhz = $&fu_mhz"
    let const.crossed = const.crossed + 1
    if margin lt const.worst_margin
      let const.worst_margin = margin
    end
  end
  let loop = const.loop + 1
  let const.loop = loop
end
let lf_gain_db = const.worst_gain
echo "lf_gain_db = $&lf_gain_db"
if const.crossed gt 0 and const.missed eq 0
  let pm_deg = const.worst_margin
  echo "pm_deg = $&pm_deg"
end
.endc
.end
