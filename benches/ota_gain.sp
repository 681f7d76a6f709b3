ota_gain  OTA low-frequency gain with the outputs 0.5 V apart about the CMFB common mode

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
xota  vdd 0 inp inm otap otam vcm vbn vbp vcasn vcasp ota

*------------------------------------------------------------------------------
* Flip-phase load
*------------------------------------------------------------------------------
* Each output drives its half of the array back to the opposite input, as
* in the flip phase. The top plates carry the extracted 0.85 pF, and each
* output about 1 pF of bottom plates, switches and the buffer and comparator
* inputs. Only the CMFB resistors inside the OTA load it at DC.
cflip_p otap inm 9.5p
cflip_m otam inp 9.5p
ctop_p  inm  0   0.85p
ctop_m  inp  0   0.85p
cbot_p  otap 0   1p
cbot_m  otam 0   1p

*------------------------------------------------------------------------------
* Input and DC servo
*------------------------------------------------------------------------------
* The servo drives the differential input until OTAP - OTAM equals the
* target, as the flip-around feedback would, which also takes out the input
* offset of every mismatch seed. The CMFB reference is the bias block's
* VCM, so the output common mode keeps the CMFB offset and the mismatch
* shift of each seed, and the saturation margins see them. The servo has a
* DC gain of 1000 and a range of 50 mV, and its 1 MOhm and 1 F low-pass
* leaves below 1e-4 of loop gain at 1 kHz. The gain is read at the OTA
* pins, so even that remainder does not enter it.
vtarget target 0 dc 0.5
vincm   input_cm 0 {(vrefp+vrefn)/2}
bdiff   diff_drive 0 v = 0.05*tanh(2e4*(v(target) - v(otap) + v(otam)))
rdiff   diff_drive diff_servo 1Meg
cdiff   diff_servo 0 1

binp    drive_p_dc 0 v = v(input_cm) + v(diff_servo)/2
binm    drive_m_dc 0 v = v(input_cm) - v(diff_servo)/2
vac_p   drive_p drive_p_dc dc 0 ac 0.5
vac_m   drive_m drive_m_dc dc 0 ac 0.5 180
rin_p   drive_p inp 1k
rin_m   drive_m inm 1k

* Without these the operating point can land on a false solution with one
* output at a rail and the servo at its limit.
.nodeset v(otap)=1.05 v(otam)=1.05
.nodeset v(xota.xcore.foldp)={vdd-0.25} v(xota.xcore.foldm)={vdd-0.25}

*------------------------------------------------------------------------------
* Gain at 1 kHz and saturation margins of the output branches
*------------------------------------------------------------------------------
* The margins are VDS - VDSAT of the kit model itself (BSIM4 vdsat), read
* as @-parameters. The instance names of the schematic survive in a plain
* signoff run (without --schematic), which this deck was checked in.
.control
set noaskquit
set margin_mv = 1e4
set nmos_margin_mv = 1e4

* OTAP 0.5 V above OTAM, then 0.5 V below
set side = high
foreach target 0.5 -0.5
  alter vtarget dc=$target
  op
  print v(otap) v(otam) v(vcm) v(vcasp) v(xota.xcore.foldp) v(xota.xcore.foldm)
  let diff_error = abs(v(otap) - v(otam) - $target)
  if diff_error > 1e-3
    set servo_failed = 1
  end
  let cm_shift = 1e3*((v(otap) + v(otam))/2 - v(vcm))
  set cm_shift_{$side}_mv = "$&cm_shift"
  foreach device xm4 xm5 xm6 xm7 xm8 xm9
    let vds = @m.xota.xcore.{$device}.msky130_fd_pr__pfet_01v8[vds]
    let vdsat = @m.xota.xcore.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
    let margin = 1e3*(vds - vdsat)
    echo $side $device vds $&vds vdsat $&vdsat margin $&margin mV
    if margin < $margin_mv
      set margin_mv = "$&margin"
    end
  end
  foreach device xm10 xm11 xm12 xm13
    let vds = @m.xota.xcore.{$device}.msky130_fd_pr__nfet_01v8[vds]
    let vdsat = @m.xota.xcore.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
    let margin = 1e3*(vds - vdsat)
    echo $side $device vds $&vds vdsat $&vdsat margin $&margin mV
    if margin < $nmos_margin_mv
      set nmos_margin_mv = "$&margin"
    end
  end
  ac lin 1 1k 1k
  let gain = db((v(otap) - v(otam))/(v(inp) - v(inm)))
  set gain_{$side}_db = "$&gain"
  set side = low
end

let gain_high = $gain_high_db
let gain_low = $gain_low_db
let gain_db = gain_high
if gain_low < gain_high
  let gain_db = gain_low
end
if $?servo_failed
  echo "ota_gain: the servo left the differential output more than 1 mV from its target"
else
  echo "gain_high_db = $gain_high_db"
  echo "gain_low_db = $gain_low_db"
  echo "gain_db = $&gain_db"
  echo "pmos_margin_mv = $margin_mv"
  echo "nmos_margin_mv = $nmos_margin_mv"
  echo "cm_shift_high_mv = $cm_shift_high_mv"
  echo "cm_shift_low_mv = $cm_shift_low_mv"
end
.endc
.end
