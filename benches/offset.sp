offset  Residual offset of the calibration comparator after offset storage

*------------------------------------------------------------------------------
* Supplies, references, bias
*------------------------------------------------------------------------------
vdd   vdd 0 {vdd}
vrefp refp_source 0 {vrefp}
rrefp refp_source refp 1
crefp refp 0 100n
vrefn refn_source 0 {vrefn}
rrefn refn_source refn 1
crefn refn 0 100n
vbias_supply bias_supply 0 {vdd}
ibias bias_supply ibias 10u
dclamp ibias bias_supply clamp
.model clamp d(is=1e-14)
xbias vdd 0 ibias refp refn vcm vbn vbp vcasn vcasp bias

*------------------------------------------------------------------------------
* Phases
*------------------------------------------------------------------------------
* The phases and strobe are replayed from the clock generator's transient at
* the run's process and supply (cold values, within 0.15 ns of the hot ones),
* because the generator's cells took two thirds of the CPU time of a search.
* Times are from the falling CLK edge, in ns.
.param slow = {vdd < 1.75 ? 1 : 0}
.param fast = {vdd > 1.85 ? 1 : 0}
.param strobe_rise = {0.83 + slow*0.24 - fast*0.12}
.param strobe_fall = {4.34 + slow*1.60 - fast*1.08}
.param ph2_fall    = {2.06 + slow*0.65 - fast*0.40}
.param ph1_rise    = {2.94 + slow*1.03 - fast*0.61}
.param ph1_fall    = {52.21 + slow*0.76 - fast*0.46}
.param ph2_rise    = {53.01 + slow*1.10 - fast*0.65}
.param edge        = 0.15

* Each run starts in PH2 with the trial input on stages whose offsets are
* not yet stored. CLK falls at 10 ns, the offset is stored in the PH1 that
* follows, after an overload clear, and the strobe after 110 ns decides.
.param start = 10

* The hold latch keeps its old state if the StrongARM never resolves, so
* the latch outputs themselves must have split the same way in the judged
* strobe or just after it.
.csparam judge_from = {(start+100+strobe_rise)*1e-9}
.csparam judge_to   = {(start+100+strobe_fall+0.5)*1e-9}
vph1  ph1_source  0 pwl(0 0 {(start+ph1_rise)*1e-9} 0 {(start+ph1_rise+edge)*1e-9} {vdd}
+ {(start+ph1_fall)*1e-9} {vdd} {(start+ph1_fall+edge)*1e-9} 0)
vph1b ph1b_source 0 pwl(0 {vdd} {(start+ph1_rise)*1e-9} {vdd} {(start+ph1_rise+edge)*1e-9} 0
+ {(start+ph1_fall)*1e-9} 0 {(start+ph1_fall+edge)*1e-9} {vdd})
vph2  ph2_source  0 pwl(0 {vdd} {(start+ph2_fall)*1e-9} {vdd} {(start+ph2_fall+edge)*1e-9} 0
+ {(start+ph2_rise)*1e-9} 0 {(start+ph2_rise+edge)*1e-9} {vdd})
vph2b ph2b_source 0 pwl(0 0 {(start+ph2_fall)*1e-9} 0 {(start+ph2_fall+edge)*1e-9} {vdd}
+ {(start+ph2_rise)*1e-9} {vdd} {(start+ph2_rise+edge)*1e-9} 0)
vstrobe strobe_source 0 pwl(0 0
+ {(start+strobe_rise)*1e-9} 0 {(start+strobe_rise+edge)*1e-9} {vdd} {(start+strobe_fall)*1e-9} {vdd} {(start+strobe_fall+edge)*1e-9} 0
+ {(start+100+strobe_rise)*1e-9} 0 {(start+100+strobe_rise+edge)*1e-9} {vdd} {(start+100+strobe_fall)*1e-9} {vdd}
+ {(start+100+strobe_fall+edge)*1e-9} 0)
vstrobeb strobeb_source 0 pwl(0 {vdd}
+ {(start+strobe_rise)*1e-9} {vdd} {(start+strobe_rise+edge)*1e-9} 0 {(start+strobe_fall)*1e-9} 0 {(start+strobe_fall+edge)*1e-9} {vdd}
+ {(start+100+strobe_rise)*1e-9} {vdd} {(start+100+strobe_rise+edge)*1e-9} 0 {(start+100+strobe_fall)*1e-9} 0
+ {(start+100+strobe_fall+edge)*1e-9} {vdd})

* Driver output resistance and the generator's wire loads
rph1     ph1_source     ph1     200
rph1b    ph1b_source    ph1b    200
rph2     ph2_source     ph2     200
rph2b    ph2b_source    ph2b    200
rstrobe  strobe_source  strobe  200
rstrobeb strobeb_source strobeb 200
cph1     ph1     0 30f
cph1b    ph1b    0 30f
cph2     ph2     0 30f
cph2b    ph2b    0 30f
cstrobe  strobe  0 5f
cstrobeb strobeb 0 5f

*------------------------------------------------------------------------------
* Inputs at the OTA output common mode
*------------------------------------------------------------------------------
* The OTA's closed-loop output in the flip phase is about 210 Ohm a side up
* to 30 MHz, falling above 100 MHz with the array on its outputs (noise
* bench, current into the outputs), so each input sees 210 Ohm and 7.5 pF.
vin_p in_p_source 0 dc 1.05
vin_m in_m_source 0 dc 1.05
rin_p in_p_source inp 210
rin_m in_m_source inm 210
cin_p inp 0 7.5p
cin_m inm 0 7.5p

xcomp vdd 0 inp inm vcm vbn ph1 ph1b ph2 ph2b strobe strobeb vdd out comparator
cout out 0 15f

.ic v(xcomp.g2p)=1.05 v(xcomp.g2m)=1.05 v(xcomp.g3p)=1.05 v(xcomp.g3m)=1.05
.option klu method=gear
.save v(out) v(vdd) v(xcomp.lp) v(xcomp.lm)

*------------------------------------------------------------------------------
* Search
*------------------------------------------------------------------------------
* Eight halvings of -1.28 to +1.28 mV end in a 10 uV interval. A run in
* which both decisions are not seen, or a decision is not a clean logic
* level, prints no offset.
.control
set noaskquit
let common = 1.05
let low = -1.28e-3
let high = 1.28e-3
let seen_high = 0
let seen_low = 0
let clean = 1

repeat 8
  let middle = (low+high)/2
  let level_p = common+middle/2
  let level_m = common-middle/2
  alter vin_p dc = $&level_p
  alter vin_m dc = $&level_m
  tran 0.2n 118n 0 0.2n
  let supply = v(vdd)[0]
  let decision = v(out)[length(v(out))-1]
  let latch_split = v(xcomp.lm)-v(xcomp.lp)
  meas tran split_high max latch_split from=$&judge_from to=$&judge_to
  meas tran split_low min latch_split from=$&judge_from to=$&judge_to
  set decision_text = "$&decision"
  set split_high_text = "$&split_high"
  set split_low_text = "$&split_low"
  set supply_text = "$&supply"
  setplot const
  destroy all
  let decision = $decision_text
  let supply = $supply_text
  let split_high = $split_high_text
  let split_low = $split_low_text
  if decision > 0.1*supply & decision < 0.9*supply
    let clean = 0
  end
  if decision > 0.5*supply & split_high < 0.5*supply
    let clean = 0
  end
  if decision < 0.5*supply & split_low > -0.5*supply
    let clean = 0
  end
  if decision > 0.5*supply
    let seen_high = 1
    let high = middle
  else
    let seen_low = 1
    let low = middle
  end
end

if clean & seen_high & seen_low
  let offset_uv = -(low+high)/2*1e6
  let offset_abs_uv = abs(offset_uv)
  print offset_uv offset_abs_uv
else
  echo offset: no flip between -1.28 and +1.28 mV, or a decision that was not a clean level or not resolved within the strobe
end
.endc
.end
