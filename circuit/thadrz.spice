*------------------------------------------------------------------------------
* thadrz.spice  Top level of the thadrz DAC
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Analog core
*------------------------------------------------------------------------------
* Selects: 1 puts a group on VREFP in the sample phase. Trim index 3 weighs
* two units, index 0 a quarter unit.

.subckt thadrz_core VDD VSS VREFP VREFN IBIAS CLK OUTP OUTN CMP_EN CMP SP_T
+ SP_0 SP_1 SP_2 SP_3 SP_4 SP_5 SP_6 SP_7 SP_8A SP_8B SP_9A SP_9B SN_T SN_0
+ SN_1 SN_2 SN_3 SN_4 SN_5 SN_6 SN_7 SN_8A SN_8B SN_9A SN_9B RP7_0 RP7_1 RP7_2
+ RP7_3 RP8_0 RP8_1 RP8_2 RP8_3 RP9_0 RP9_1 RP9_2 RP9_3 RN7_0 RN7_1 RN7_2
+ RN7_3 RN8_0 RN8_1 RN8_2 RN8_3 RN9_0 RN9_1 RN9_2 RN9_3

xbias   VDD VSS IBIAS VREFP VREFN VCM VBN VBP VCASN VCASP bias
xclock  VDD VSS CLK PH1 PH1B PH1E PH1EB PH1S PH1SB PH2 PH2B CLKD2 CLKD2B STROBE STROBEB clockgen
xota    VDD VSS TOPN TOPP OTAP OTAM VCM VBN VBP VCASN VCASP ota
xbuffer VDD VSS OTAP OTAM OUTP OUTN VCM VBN CLKD2 CLKD2B buffer
xcomp   VDD VSS OTAP OTAM VCM VBN PH1 PH1B PH2 PH2B STROBE STROBEB CMP_EN CMP comparator

xswitch VDD VSS VREFP VREFN TOPP TOPN OTAP OTAM PH1 PH1B PH1E PH1EB PH1S PH1SB
+ PH2 PH2B SP_T SP_0 SP_1 SP_2 SP_3 SP_4 SP_5 SP_6 SP_7 SP_8A SP_8B SP_9A
+ SP_9B SN_T SN_0 SN_1 SN_2 SN_3 SN_4 SN_5 SN_6 SN_7 SN_8A SN_8B SN_9A SN_9B
+ RP7_0 RP7_1 RP7_2 RP7_3 RP8_0 RP8_1 RP8_2 RP8_3 RP9_0 RP9_1 RP9_2 RP9_3
+ RN7_0 RN7_1 RN7_2 RN7_3 RN8_0 RN8_1 RN8_2 RN8_3 RN9_0 RN9_1 RN9_2 RN9_3
+ BP_T BP_0 BP_1 BP_2 BP_3 BP_4 BP_5 BP_6 BP_7 BP_8A BP_8B BP_9A BP_9B
+ BP_R7_0 BP_R7_1 BP_R7_2 BP_R7_3 BP_R8_0 BP_R8_1 BP_R8_2 BP_R8_3 BP_R9_0
+ BP_R9_1 BP_R9_2 BP_R9_3 BN_T BN_0 BN_1 BN_2 BN_3 BN_4 BN_5 BN_6 BN_7 BN_8A
+ BN_8B BN_9A BN_9B BN_R7_0 BN_R7_1 BN_R7_2 BN_R7_3 BN_R8_0 BN_R8_1 BN_R8_2
+ BN_R8_3 BN_R9_0 BN_R9_1 BN_R9_2 BN_R9_3 switches
xarray TOPP TOPN BP_T BP_0 BP_1 BP_2 BP_3 BP_4 BP_5 BP_6 BP_7 BP_8A BP_8B
+ BP_9A BP_9B BP_R7_0 BP_R7_1 BP_R7_2 BP_R7_3 BP_R8_0 BP_R8_1 BP_R8_2 BP_R8_3
+ BP_R9_0 BP_R9_1 BP_R9_2 BP_R9_3 BN_T BN_0 BN_1 BN_2 BN_3 BN_4 BN_5 BN_6 BN_7
+ BN_8A BN_8B BN_9A BN_9B BN_R7_0 BN_R7_1 BN_R7_2 BN_R7_3 BN_R8_0 BN_R8_1
+ BN_R8_2 BN_R8_3 BN_R9_0 BN_R9_1 BN_R9_2 BN_R9_3 VSS capdac

* Wire loads, estimated
* 0.1 fF/um of met2 or met3 over field, from the kit's extraction rules
* (area and both fringes at 0.5 to 1 um width) plus neighbours. Selects
* run 150 um on average from the logic beside the array to their drivers.
* The references run along both switch rows and out to their pins.
CW_SP_T   SP_T   VSS 15f
CW_SP_0   SP_0   VSS 15f
CW_SP_1   SP_1   VSS 15f
CW_SP_2   SP_2   VSS 15f
CW_SP_3   SP_3   VSS 15f
CW_SP_4   SP_4   VSS 15f
CW_SP_5   SP_5   VSS 15f
CW_SP_6   SP_6   VSS 15f
CW_SP_7   SP_7   VSS 15f
CW_SP_8A  SP_8A  VSS 15f
CW_SP_8B  SP_8B  VSS 15f
CW_SP_9A  SP_9A  VSS 15f
CW_SP_9B  SP_9B  VSS 15f
CW_SN_T   SN_T   VSS 15f
CW_SN_0   SN_0   VSS 15f
CW_SN_1   SN_1   VSS 15f
CW_SN_2   SN_2   VSS 15f
CW_SN_3   SN_3   VSS 15f
CW_SN_4   SN_4   VSS 15f
CW_SN_5   SN_5   VSS 15f
CW_SN_6   SN_6   VSS 15f
CW_SN_7   SN_7   VSS 15f
CW_SN_8A  SN_8A  VSS 15f
CW_SN_8B  SN_8B  VSS 15f
CW_SN_9A  SN_9A  VSS 15f
CW_SN_9B  SN_9B  VSS 15f
CW_RP7_0 RP7_0 VSS 15f
CW_RP7_1 RP7_1 VSS 15f
CW_RP7_2 RP7_2 VSS 15f
CW_RP7_3 RP7_3 VSS 15f
CW_RP8_0 RP8_0 VSS 15f
CW_RP8_1 RP8_1 VSS 15f
CW_RP8_2 RP8_2 VSS 15f
CW_RP8_3 RP8_3 VSS 15f
CW_RP9_0 RP9_0 VSS 15f
CW_RP9_1 RP9_1 VSS 15f
CW_RP9_2 RP9_2 VSS 15f
CW_RP9_3 RP9_3 VSS 15f
CW_RN7_0 RN7_0 VSS 15f
CW_RN7_1 RN7_1 VSS 15f
CW_RN7_2 RN7_2 VSS 15f
CW_RN7_3 RN7_3 VSS 15f
CW_RN8_0 RN8_0 VSS 15f
CW_RN8_1 RN8_1 VSS 15f
CW_RN8_2 RN8_2 VSS 15f
CW_RN8_3 RN8_3 VSS 15f
CW_RN9_0 RN9_0 VSS 15f
CW_RN9_1 RN9_1 VSS 15f
CW_RN9_2 RN9_2 VSS 15f
CW_RN9_3 RN9_3 VSS 15f
CW_VREFP VREFP VSS 40f  $ 400 um of 4 um met3 at about 0.13 fF/um
CW_VREFN VREFN VSS 40f
CW_VCM   VCM   VSS 10f  $ 100 um to OTA, buffer and comparator
CW_CMP   CMP   VSS 15f  $ 150 um to the logic
CW_EN    CMP_EN VSS 15f
.ends thadrz_core

*------------------------------------------------------------------------------
* DAC with calibration logic
*------------------------------------------------------------------------------
.subckt thadrz VDD VSS VREFP VREFN IBIAS CLK RST_N D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ OUTP OUTN CAL_DONE

xcore VDD VSS VREFP VREFN IBIAS CLK OUTP OUTN CMP_EN CMP SP_T SP_0 SP_1 SP_2
+ SP_3 SP_4 SP_5 SP_6 SP_7 SP_8A SP_8B SP_9A SP_9B SN_T SN_0 SN_1 SN_2 SN_3
+ SN_4 SN_5 SN_6 SN_7 SN_8A SN_8B SN_9A SN_9B RP7_0 RP7_1 RP7_2 RP7_3 RP8_0
+ RP8_1 RP8_2 RP8_3 RP9_0 RP9_1 RP9_2 RP9_3 RN7_0 RN7_1 RN7_2 RN7_3 RN8_0
+ RN8_1 RN8_2 RN8_3 RN9_0 RN9_1 RN9_2 RN9_3 thadrz_core

* Logic inputs through kit buffers
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)

xin_RST_N RST_N VSS VSS VDD VDD IN_RST_N sky130_fd_sc_hd__buf_1
xin_D9    D9    VSS VSS VDD VDD IN_D9    sky130_fd_sc_hd__buf_1
xin_D8    D8    VSS VSS VDD VDD IN_D8    sky130_fd_sc_hd__buf_1
xin_D7    D7    VSS VSS VDD VDD IN_D7    sky130_fd_sc_hd__buf_1
xin_D6    D6    VSS VSS VDD VDD IN_D6    sky130_fd_sc_hd__buf_1
xin_D5    D5    VSS VSS VDD VDD IN_D5    sky130_fd_sc_hd__buf_1
xin_D4    D4    VSS VSS VDD VDD IN_D4    sky130_fd_sc_hd__buf_1
xin_D3    D3    VSS VSS VDD VDD IN_D3    sky130_fd_sc_hd__buf_1
xin_D2    D2    VSS VSS VDD VDD IN_D2    sky130_fd_sc_hd__buf_1
xin_D1    D1    VSS VSS VDD VDD IN_D1    sky130_fd_sc_hd__buf_1
xin_D0    D0    VSS VSS VDD VDD IN_D0    sky130_fd_sc_hd__buf_1
xin_CLK   CLK   VSS VSS VDD VDD IN_CLK   sky130_fd_sc_hd__buf_1

alogic_in [CMP IN_D9 IN_D8 IN_D7 IN_D6 IN_D5 IN_D4 IN_D3 IN_D2 IN_D1 IN_D0
+ IN_RST_N IN_CLK] [dcmp dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 drst dclk]
+ to_logic

* Logic
* Both wrappers hold the same state machine, see rtl/ctrl_select.v.
.model ctrl_select d_cosim simulation="$ROOT/build/ctrl/ctrl_select.so" delay=20p
.model ctrl_trim   d_cosim simulation="$ROOT/build/ctrl/ctrl_trim.so" delay=20p irreversible=2

alogic_select [dcmp dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 drst dclk] [dSN_9B
+ dSN_9A dSN_8B dSN_8A dSN_7 dSN_6 dSN_5 dSN_4 dSN_3 dSN_2 dSN_1 dSN_0 dSN_T
+ dSP_9B dSP_9A dSP_8B dSP_8A dSP_7 dSP_6 dSP_5 dSP_4 dSP_3 dSP_2 dSP_1 dSP_0
+ dSP_T] ctrl_select
alogic_trim [dcmp dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 drst dclk]
+ [dcal_done dcmp_en dRN9_3 dRN9_2 dRN9_1 dRN9_0 dRN8_3 dRN8_2 dRN8_1 dRN8_0
+ dRN7_3 dRN7_2 dRN7_1 dRN7_0 dRP9_3 dRP9_2 dRP9_1 dRP9_0 dRP8_3 dRP8_2 dRP8_1
+ dRP8_0 dRP7_3 dRP7_2 dRP7_1 dRP7_0] ctrl_trim

* Logic outputs through kit buffers
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)

alogic_out [dSP_T dSP_0 dSP_1 dSP_2 dSP_3 dSP_4 dSP_5 dSP_6 dSP_7 dSP_8A
+ dSP_8B dSP_9A dSP_9B dSN_T dSN_0 dSN_1 dSN_2 dSN_3 dSN_4 dSN_5 dSN_6 dSN_7
+ dSN_8A dSN_8B dSN_9A dSN_9B dRP7_0 dRP7_1 dRP7_2 dRP7_3 dRP8_0 dRP8_1 dRP8_2
+ dRP8_3 dRP9_0 dRP9_1 dRP9_2 dRP9_3 dRN7_0 dRN7_1 dRN7_2 dRN7_3 dRN8_0 dRN8_1
+ dRN8_2 dRN8_3 dRN9_0 dRN9_1 dRN9_2 dRN9_3 dcmp_en dcal_done] [L_SP_T L_SP_0
+ L_SP_1 L_SP_2 L_SP_3 L_SP_4 L_SP_5 L_SP_6 L_SP_7 L_SP_8A L_SP_8B L_SP_9A
+ L_SP_9B L_SN_T L_SN_0 L_SN_1 L_SN_2 L_SN_3 L_SN_4 L_SN_5 L_SN_6 L_SN_7
+ L_SN_8A L_SN_8B L_SN_9A L_SN_9B L_RP7_0 L_RP7_1 L_RP7_2 L_RP7_3 L_RP8_0
+ L_RP8_1 L_RP8_2 L_RP8_3 L_RP9_0 L_RP9_1 L_RP9_2 L_RP9_3 L_RN7_0 L_RN7_1
+ L_RN7_2 L_RN7_3 L_RN8_0 L_RN8_1 L_RN8_2 L_RN8_3 L_RN9_0 L_RN9_1 L_RN9_2
+ L_RN9_3 L_CMP_EN L_CAL_DONE] to_analog

xb_SP_T      L_SP_T      VSS VSS VDD VDD SP_T      sky130_fd_sc_hd__buf_1
xb_SP_0      L_SP_0      VSS VSS VDD VDD SP_0      sky130_fd_sc_hd__buf_1
xb_SP_1      L_SP_1      VSS VSS VDD VDD SP_1      sky130_fd_sc_hd__buf_1
xb_SP_2      L_SP_2      VSS VSS VDD VDD SP_2      sky130_fd_sc_hd__buf_1
xb_SP_3      L_SP_3      VSS VSS VDD VDD SP_3      sky130_fd_sc_hd__buf_1
xb_SP_4      L_SP_4      VSS VSS VDD VDD SP_4      sky130_fd_sc_hd__buf_1
xb_SP_5      L_SP_5      VSS VSS VDD VDD SP_5      sky130_fd_sc_hd__buf_1
xb_SP_6      L_SP_6      VSS VSS VDD VDD SP_6      sky130_fd_sc_hd__buf_1
xb_SP_7      L_SP_7      VSS VSS VDD VDD SP_7      sky130_fd_sc_hd__buf_1
xb_SP_8A     L_SP_8A     VSS VSS VDD VDD SP_8A     sky130_fd_sc_hd__buf_1
xb_SP_8B     L_SP_8B     VSS VSS VDD VDD SP_8B     sky130_fd_sc_hd__buf_1
xb_SP_9A     L_SP_9A     VSS VSS VDD VDD SP_9A     sky130_fd_sc_hd__buf_1
xb_SP_9B     L_SP_9B     VSS VSS VDD VDD SP_9B     sky130_fd_sc_hd__buf_1
xb_SN_T      L_SN_T      VSS VSS VDD VDD SN_T      sky130_fd_sc_hd__buf_1
xb_SN_0      L_SN_0      VSS VSS VDD VDD SN_0      sky130_fd_sc_hd__buf_1
xb_SN_1      L_SN_1      VSS VSS VDD VDD SN_1      sky130_fd_sc_hd__buf_1
xb_SN_2      L_SN_2      VSS VSS VDD VDD SN_2      sky130_fd_sc_hd__buf_1
xb_SN_3      L_SN_3      VSS VSS VDD VDD SN_3      sky130_fd_sc_hd__buf_1
xb_SN_4      L_SN_4      VSS VSS VDD VDD SN_4      sky130_fd_sc_hd__buf_1
xb_SN_5      L_SN_5      VSS VSS VDD VDD SN_5      sky130_fd_sc_hd__buf_1
xb_SN_6      L_SN_6      VSS VSS VDD VDD SN_6      sky130_fd_sc_hd__buf_1
xb_SN_7      L_SN_7      VSS VSS VDD VDD SN_7      sky130_fd_sc_hd__buf_1
xb_SN_8A     L_SN_8A     VSS VSS VDD VDD SN_8A     sky130_fd_sc_hd__buf_1
xb_SN_8B     L_SN_8B     VSS VSS VDD VDD SN_8B     sky130_fd_sc_hd__buf_1
xb_SN_9A     L_SN_9A     VSS VSS VDD VDD SN_9A     sky130_fd_sc_hd__buf_1
xb_SN_9B     L_SN_9B     VSS VSS VDD VDD SN_9B     sky130_fd_sc_hd__buf_1
xb_RP7_0     L_RP7_0     VSS VSS VDD VDD RP7_0     sky130_fd_sc_hd__buf_1
xb_RP7_1     L_RP7_1     VSS VSS VDD VDD RP7_1     sky130_fd_sc_hd__buf_1
xb_RP7_2     L_RP7_2     VSS VSS VDD VDD RP7_2     sky130_fd_sc_hd__buf_1
xb_RP7_3     L_RP7_3     VSS VSS VDD VDD RP7_3     sky130_fd_sc_hd__buf_1
xb_RP8_0     L_RP8_0     VSS VSS VDD VDD RP8_0     sky130_fd_sc_hd__buf_1
xb_RP8_1     L_RP8_1     VSS VSS VDD VDD RP8_1     sky130_fd_sc_hd__buf_1
xb_RP8_2     L_RP8_2     VSS VSS VDD VDD RP8_2     sky130_fd_sc_hd__buf_1
xb_RP8_3     L_RP8_3     VSS VSS VDD VDD RP8_3     sky130_fd_sc_hd__buf_1
xb_RP9_0     L_RP9_0     VSS VSS VDD VDD RP9_0     sky130_fd_sc_hd__buf_1
xb_RP9_1     L_RP9_1     VSS VSS VDD VDD RP9_1     sky130_fd_sc_hd__buf_1
xb_RP9_2     L_RP9_2     VSS VSS VDD VDD RP9_2     sky130_fd_sc_hd__buf_1
xb_RP9_3     L_RP9_3     VSS VSS VDD VDD RP9_3     sky130_fd_sc_hd__buf_1
xb_RN7_0     L_RN7_0     VSS VSS VDD VDD RN7_0     sky130_fd_sc_hd__buf_1
xb_RN7_1     L_RN7_1     VSS VSS VDD VDD RN7_1     sky130_fd_sc_hd__buf_1
xb_RN7_2     L_RN7_2     VSS VSS VDD VDD RN7_2     sky130_fd_sc_hd__buf_1
xb_RN7_3     L_RN7_3     VSS VSS VDD VDD RN7_3     sky130_fd_sc_hd__buf_1
xb_RN8_0     L_RN8_0     VSS VSS VDD VDD RN8_0     sky130_fd_sc_hd__buf_1
xb_RN8_1     L_RN8_1     VSS VSS VDD VDD RN8_1     sky130_fd_sc_hd__buf_1
xb_RN8_2     L_RN8_2     VSS VSS VDD VDD RN8_2     sky130_fd_sc_hd__buf_1
xb_RN8_3     L_RN8_3     VSS VSS VDD VDD RN8_3     sky130_fd_sc_hd__buf_1
xb_RN9_0     L_RN9_0     VSS VSS VDD VDD RN9_0     sky130_fd_sc_hd__buf_1
xb_RN9_1     L_RN9_1     VSS VSS VDD VDD RN9_1     sky130_fd_sc_hd__buf_1
xb_RN9_2     L_RN9_2     VSS VSS VDD VDD RN9_2     sky130_fd_sc_hd__buf_1
xb_RN9_3     L_RN9_3     VSS VSS VDD VDD RN9_3     sky130_fd_sc_hd__buf_1
xb_CMP_EN    L_CMP_EN    VSS VSS VDD VDD CMP_EN    sky130_fd_sc_hd__buf_1
xb_CAL_DONE  L_CAL_DONE  VSS VSS VDD VDD CAL_DONE  sky130_fd_sc_hd__buf_1
.ends thadrz
