loop  OTA loop gains in the flip, sample and common-mode loops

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

* Clock held high (flip phase) or low (sample phase)
vclk clk_source 0 {vdd}
rclk clk_source clk 50
vlow low 0 0
vhigh high 0 {vdd}

* The buffer switches and the comparator enable are driven from the bench,
* so that the flip phase can be held with CLKd2 open or closed and the
* comparator on (calibration) or off (conversion).
vclkd2  clkd2_source  0 {vdd}
rclkd2  clkd2_source  buffer_clkd2  50
vclkd2b clkd2b_source 0 0
rclkd2b clkd2b_source buffer_clkd2b 50
vcmp_en cmp_en_source 0 {vdd}
rcmp_en cmp_en_source cmp_en 50

*------------------------------------------------------------------------------
* Core, assembled block by block so that each loop can be broken
*------------------------------------------------------------------------------
* The OTA file is read for its ota_core and cmfb parts.
.include ../circuit/ota.spice

xbias   vdd 0 ibias refp refn vcm vbn vbp vcasn vcasp bias
xclock  vdd 0 clk ph1 ph1b ph1e ph1eb ph1s ph1sb ph2 ph2b clkd2 clkd2b strobe strobeb clockgen
xota    vdd 0 ota_inp ota_inm otap otam vbn vbp vcasn vcasp cmfb_in ota_core
xcmfb   vdd 0 otap otam vcm vbn vcasp cmfb_out cmfb
xbuffer vdd 0 otap otam outp outn vcm vbn buffer_clkd2 buffer_clkd2b buffer
xcomp   vdd 0 otap otam vcm vbn ph1 ph1b ph2 ph2b strobe strobeb cmp_en cmp comparator

* Code 512, trims at mid-code
xswitch vdd 0 refp refn topp topn otap otam ph1 ph1b ph1e ph1eb ph1s ph1sb ph2 ph2b
+ low low low low low low low low low low low high high
+ low high high high high high high high high high high low low
+ low low low high low low low high low low low high
+ low low low high low low low high low low low high
+ bp_t bp_0 bp_1 bp_2 bp_3 bp_4 bp_5 bp_6 bp_7 bp_8a bp_8b bp_9a bp_9b
+ bp_r7_0 bp_r7_1 bp_r7_2 bp_r7_3 bp_r8_0 bp_r8_1 bp_r8_2 bp_r8_3 bp_r9_0 bp_r9_1 bp_r9_2 bp_r9_3
+ bn_t bn_0 bn_1 bn_2 bn_3 bn_4 bn_5 bn_6 bn_7 bn_8a bn_8b bn_9a bn_9b
+ bn_r7_0 bn_r7_1 bn_r7_2 bn_r7_3 bn_r8_0 bn_r8_1 bn_r8_2 bn_r8_3 bn_r9_0 bn_r9_1 bn_r9_2 bn_r9_3
+ switches
xarray topp topn
+ bp_t bp_0 bp_1 bp_2 bp_3 bp_4 bp_5 bp_6 bp_7 bp_8a bp_8b bp_9a bp_9b
+ bp_r7_0 bp_r7_1 bp_r7_2 bp_r7_3 bp_r8_0 bp_r8_1 bp_r8_2 bp_r8_3 bp_r9_0 bp_r9_1 bp_r9_2 bp_r9_3
+ bn_t bn_0 bn_1 bn_2 bn_3 bn_4 bn_5 bn_6 bn_7 bn_8a bn_8b bn_9a bn_9b
+ bn_r7_0 bn_r7_1 bn_r7_2 bn_r7_3 bn_r8_0 bn_r8_1 bn_r8_2 bn_r8_3 bn_r9_0 bn_r9_1 bn_r9_2 bn_r9_3
+ 0 capdac
cloadp outp 0 2p
cloadn outn 0 2p

* The top plates float in the flip phase; 1 GH gives them a DC level and is
* open above a few hertz.
ldc_p otap ota_inm 1G
ldc_n otam ota_inp 1G

* DC cannot hold the bootstrap charge, so the flip gate lines are pulled
* to their PH2 level, 0.9 VDD above each OTA output as the transient shows.
* 100 MOhm leaves the reset free to hold them at ground in the sample phase.
vboot_p boot_p otap dc '0.9*vdd'
vboot_n boot_n otam dc '0.9*vdd'
rboot_p boot_p xswitch.xhp.flip_gate 100Meg
rboot_n boot_n xswitch.xhn.flip_gate 100Meg

*------------------------------------------------------------------------------
* Loop breaks (Tian probes)
*------------------------------------------------------------------------------
* Differential: between each top plate and its OTA input
vdiff_p topp jp dc 0 ac 0
vsense_p jp ota_inm dc 0
idiff_p 0 jp dc 0 ac 0
vdiff_n topn jn dc 0 ac 0 180
vsense_n jn ota_inp dc 0
idiff_n 0 jn dc 0 ac 0 180

* Common mode: between the CMFB amplifier and the folding sources
vcm_break cmfb_out jc dc 0 ac 0
vsense_c jc cmfb_in dc 0
icm_break 0 jc dc 0 ac 0

.control
set noaskquit

*------------------------------------------------------------------------------
* Loop gains in every state of the OTA's load
*------------------------------------------------------------------------------
* Flip phase: comparator on (calibration) or off (conversion), each with
* CLKd2 closed (buffer on the OTA) and open (the first 16 ns of PH2).
* Sample phase: comparator off and CLKd2 open. The comparator's PH2 input
* switches are open in PH1, so its enable does not reach the OTA there.
* Each row's figure is the worst state, and every state is printed.
*
* Supply current at each operating point, about 1 mA on the true one.
* ngspice's true gmin stepping can return a point that is no solution, with
* cell outputs near mid-supply and up to 1 A from VDD.
let supply = @vdd[dc]
set flip_count = 0
set sample_count = 0
set flip_pm = 1e9
set sample_pm = 1e9
set cm_pm = 1e9
set flip_idd = 0
set sample_idd = 0

foreach clock_level 1 0
  let clock_dc = $clock_level*supply
  alter vclk dc=$&clock_dc
  if $clock_level = 1
    set buffer_levels = ( 1 0 )
    set enable_levels = ( 1 0 )
    set comparator = cal
  else
    set buffer_levels = 0
    set enable_levels = 0
    set comparator = conv
  end
  foreach enable_level $enable_levels
    let enable_dc = $enable_level*supply
    alter vcmp_en dc=$&enable_dc
    set buffer = closed
    foreach buffer_level $buffer_levels
      let clkd2_dc = $buffer_level*supply
      let clkd2b_dc = supply - clkd2_dc
      alter vclkd2 dc=$&clkd2_dc
      alter vclkd2b dc=$&clkd2b_dc
      if $clock_level = 1
        set state = {$comparator}_{$buffer}
      else
        set state = sample_{$comparator}
      end

      op
      let idd = -i(vdd)*1000
      echo "idd_{$state}_ma = $&idd"
      set state_idd = "$&idd"

* Differential
      alter vdiff_p acmag=1
      alter vdiff_n acmag=1
      ac dec 20 1k 10G
      set voltage_plot = $curplot
      alter vdiff_p acmag=0
      alter vdiff_n acmag=0
      alter idiff_p acmag=1
      alter idiff_n acmag=1
      ac dec 20 1k 10G
      alter idiff_p acmag=0
      alter idiff_n acmag=0
      let tv = -{$voltage_plot}.v(topp)/{$voltage_plot}.v(ota_inm)
      let ti = -i(vdiff_p)/i(vsense_p)
      let t = (tv*ti-1)/(tv+ti+2)
      let tdb = db(t)
      let tph = 180/pi*cph(t)
      meas ac gain_1k find tdb at=1k
      meas ac crossover when tdb=0
      meas ac phase_at_crossover find tph at=crossover
      let pm = 180 + phase_at_crossover
      let fc = crossover/1e6
      echo "gain_{$state}_db = $&gain_1k"
      echo "pm_{$state}_deg = $&pm"
      echo "fc_{$state}_mhz = $&fc"
      set state_pm = "$&pm"

* Common mode
      alter vcm_break acmag=1
      ac dec 20 1k 10G
      set voltage_plot = $curplot
      alter vcm_break acmag=0
      alter icm_break acmag=1
      ac dec 20 1k 10G
      alter icm_break acmag=0
      let tv = -{$voltage_plot}.v(cmfb_out)/{$voltage_plot}.v(cmfb_in)
      let ti = -i(vcm_break)/i(vsense_c)
      let t = (tv*ti-1)/(tv+ti+2)
      let tdb = db(t)
      let tph = 180/pi*cph(t)
      meas ac cm_gain_1k find tdb at=1k
      meas ac cm_crossover when tdb=0
      meas ac cm_phase_at_crossover find tph at=cm_crossover
      let cm_margin = 180 + cm_phase_at_crossover
      let cm_fc = cm_crossover/1e6
      echo "cm_gain_{$state}_db = $&cm_gain_1k"
      echo "cm_pm_{$state}_deg = $&cm_margin"
      echo "cm_fc_{$state}_mhz = $&cm_fc"

* Worst so far. A state counts only if all its measures succeeded. A
* failed measure leaves an empty word, so its let fails, and the let of
* valid then fails on the missing vector and leaves it at 0.
      let idd = $state_idd
      let pm = $state_pm
      let valid = 0
      let valid = 1 + 0*idd + 0*pm + 0*cm_margin
      if valid = 1
        let worst = $cm_pm
        if cm_margin < worst
          set cm_pm = "$&cm_margin"
        end
        if $clock_level = 1
          let count = $flip_count + 1
          set flip_count = "$&count"
          let worst = $flip_pm
          if pm < worst
            set flip_pm = "$&pm"
          end
          let worst = $flip_idd
          if idd > worst
            set flip_idd = "$&idd"
          end
        else
          let count = $sample_count + 1
          set sample_count = "$&count"
          let worst = $sample_pm
          if pm < worst
            set sample_pm = "$&pm"
          end
          let worst = $sample_idd
          if idd > worst
            set sample_idd = "$&idd"
          end
        end
      end
      set buffer = open
    end
    set comparator = conv
  end
end

*------------------------------------------------------------------------------
* Row figures, printed only when every state was measured
*------------------------------------------------------------------------------
if $flip_count = 4 and $sample_count = 1
  let pm_deg = $flip_pm
  let pm_sample_deg = $sample_pm
  let cm_pm_deg = $cm_pm
  let idd_op_ma = $flip_idd
  let idd_sample_op_ma = $sample_idd
  print pm_deg pm_sample_deg cm_pm_deg idd_op_ma idd_sample_op_ma
else
  echo "loop: $flip_count of 4 flip states and $sample_count of 1 sample state measured"
end
.endc
.end
