* steady: buck_phase closed at one load, from the start table of its corner and load
* The bridge is its merged extracted netlist; pwm, erramp, compnet and levelup are their schematics.
* Stand-ins until those cells exist: the error amp's bias is VT ln 8 across one rppd bar (bias cell),
* the PWM takes 10 uA from a source, the soft-start level sits at the rail (softstart cell), and the
* rails are decoupled by capacitors of the bridge bench's values (decap cell).
.param iload = 60m
.param corner = -1
.csparam rail_nominal = {vdd}
.csparam load_current = {iload}

* RAIL
vsupply rail 0 {vdd}
lrail rail rail_l 0.2n
rrail rail_l vin 20m
lrail_analog rail rail_a 0.5n
rrail_analog rail_a vdda 50m
cdirect vin 0 50p
cdamped vin decap_r 150p
rdamped decap_r 0 1
canalog vdda 0 100p

* INPUTS
vclk clk 0 pulse(0 {vdd} 0.1n 50p 50p 4.95n 10n)
ven en 0 {vdd}
vsoftstart ss 0 {vdd}
vref vref 0 0.9
bptat ptat 0 v = 8.617333e-5*(temper+273.15)*ln(8)
xrptat ptat ptat_r 0 rppd w=0.5e-6 l=10.31e-6 m=1 b=0
vptat ptat_r 0 0
fbias vdda ibias_erramp vptat 1
ipwm vdda ibias_pwm 10u

* CONVERTER
xbridge vin 0 lx pwm en bridge
xpwm clk en vc ss ibias_pwm vdda 0 pwm pwm
xea inp inn en ibias_erramp vdda 0 vc erramp
xcomp out inn vc pu 0 compnet
xlev vref en vdda 0 inp pu levelup

* FILTER AND LOAD
vil lx lx_l 0
xl lx_l out inductor_20n
resr out out_c 10m
cout out_c 0 100n
iload out 0 {iload}

* START
* The operating point holds these nodes, then releases them at t = 0. LX against the output sets the
* inductor current through the ladder's Rdc, and the held VC, inputs and ramp servo charge the
* compensation, Miller and servo capacitors to the settled state.
.ic v(out)={start_out(corner, iload)} v(out_c)={start_out(corner, iload)} v(lx)={start_lx(corner, iload)}
.ic v(vin)={start_vin(corner, iload)} v(vdda)={start_vdda(corner, iload)} v(vc)={start_vc(corner, iload)}
.ic v(inn)={start_inn(corner, iload)} v(inp)={start_inp(corner, iload)} v(xea.o1)={start_o1(corner, iload)}
.ic v(xpwm.g)={start_g(corner, iload)} v(xpwm.x)={start_x(corner, iload)} v(xpwm.ramp)={start_ramp(corner, iload)}
.options trtol=1

.control
* CORNER OF THE START TABLE
let corner_found = -1
if abs(rail_nominal - 1.2) < 0.005 & abs($temp - 27) < 0.5
  let corner_found = 0
end
if abs(rail_nominal - 1.14) < 0.005 & abs($temp + 40) < 0.5
  let corner_found = 1
end
if abs(rail_nominal - 1.14) < 0.005 & abs($temp - 85) < 0.5
  let corner_found = 2
end
if abs(rail_nominal - 1.26) < 0.005 & abs($temp + 40) < 0.5
  let corner_found = 3
end
if abs(rail_nominal - 1.26) < 0.005 & abs($temp - 85) < 0.5
  let corner_found = 4
end
if corner_found < 0
  echo "steady: the start table holds no corner at this rail and temperature"
  quit
end
alterparam corner = $&corner_found
reset

* RUN
* 0.4 us settling, then a window of ten whole periods from a clock edge. The run ends 0.5 ns after
* the window. A mismatch sample starts from the nominal table and is not settled by then.
tran 10p 500.6n 0 100p
let window_start = 400.1e-9
let window_stop = 500.1e-9
let first_stop = 410.1e-9
let last_start = 490.1e-9

* OUTPUT
meas tran output_lowest min v(out) from=$&window_start to=$&window_stop
meas tran output_highest max v(out) from=$&window_start to=$&window_stop
let vout_min_v = output_lowest
let vout_max_v = output_highest
let ripple_mv = 1e3*(output_highest - output_lowest)
meas tran first_period avg v(out) from=$&window_start to=$&first_stop
meas tran last_period avg v(out) from=$&last_start to=$&window_stop
let drift_mv = 1e3*(last_period - first_period)

* EFFICIENCY
* The energy stored in the inductor ladder and the output capacitor changes across the window,
* and that change is taken out of the energy drawn from the rail.
let rail_power = v(rail)*(-i(vsupply))
let output_power = v(out)*load_current
meas tran input_energy integ rail_power from=$&window_start to=$&window_stop
meas tran output_energy integ output_power from=$&window_start to=$&window_stop
meas tran l1_start find l.xl.l1#branch at=$&window_start
meas tran l1_stop find l.xl.l1#branch at=$&window_stop
meas tran l2_start find l.xl.l2#branch at=$&window_start
meas tran l2_stop find l.xl.l2#branch at=$&window_stop
meas tran cap_start find v(out_c) at=$&window_start
meas tran cap_stop find v(out_c) at=$&window_stop
let inductor_energy = 0.5*@l.xl.l1[inductance]*(l1_stop^2 - l1_start^2) + 0.5*@l.xl.l2[inductance]*(l2_stop^2 - l2_start^2)
let capacitor_energy = 0.5*@cout[capacitance]*(cap_stop^2 - cap_start^2)
let stored_energy_nj = 1e9*(inductor_energy + capacitor_energy)
let efficiency_pct = 100*output_energy/(input_energy - inductor_energy - capacitor_energy)

* LATCH DUTY
meas tran pwm_average avg v(pwm) from=$&window_start to=$&window_stop
meas tran analog_rail avg v(vdda) from=$&window_start to=$&window_stop
let latch_duty = pwm_average/analog_rail
let duty_margin = 0.95 - latch_duty

* INDUCTOR CURRENT AND INPUT POWER
meas tran il_average avg i(vil) from=$&window_start to=$&window_stop
meas tran il_peak max i(vil) from=$&window_start to=$&window_stop
let input_power_mw = 1e3*input_energy/(window_stop - window_start)

* STRESS
* BEGIN GENERATED STRESS PAIRS
let stress_each = vector(99)
let stress_pair = abs(v("xbridge.en__xm27") - v("xbridge.ls_in__xm27"))
meas tran stress_0 max stress_pair from=$&window_start to=$&window_stop
let stress_each[0] = stress_0
let stress_pair = abs(v("xbridge.en__xm40") - v("xbridge.xdeadtime_pwm_b__xm40"))
meas tran stress_1 max stress_pair from=$&window_start to=$&window_stop
let stress_each[1] = stress_1
let stress_pair = abs(v("xbridge.en__xm43") - v("xbridge.xdeadtime_xls"))
meas tran stress_2 max stress_pair from=$&window_start to=$&window_stop
let stress_each[2] = stress_2
let stress_pair = abs(v("xbridge.en__xm44") - v("xbridge.xdeadtime_xin"))
meas tran stress_3 max stress_pair from=$&window_start to=$&window_stop
let stress_each[3] = stress_3
let stress_pair = abs(v("xbridge.hs_gate__xm2") - v("xbridge.vin__xm2"))
meas tran stress_4 max stress_pair from=$&window_start to=$&window_stop
let stress_each[4] = stress_4
let stress_pair = abs(v("xbridge.hs_gate__xm2") - v("xbridge.xdriver_hs_stage5__xm2"))
meas tran stress_5 max stress_pair from=$&window_start to=$&window_stop
let stress_each[5] = stress_5
let stress_pair = abs(v("xbridge.hs_gate__xm4") - v("xbridge.lx__xm4"))
meas tran stress_6 max stress_pair from=$&window_start to=$&window_stop
let stress_each[6] = stress_6
let stress_pair = abs(v("xbridge.hs_gate__xm7") - v("xbridge.xdriver_hs_foot__xm7"))
meas tran stress_7 max stress_pair from=$&window_start to=$&window_stop
let stress_each[7] = stress_7
let stress_pair = abs(v("xbridge.hs_in__xm14") - v("xbridge.vss__xm14"))
meas tran stress_8 max stress_pair from=$&window_start to=$&window_stop
let stress_each[8] = stress_8
let stress_pair = abs(v("xbridge.hs_in__xm14") - v("xbridge.xdeadtime_fast__xm14"))
meas tran stress_9 max stress_pair from=$&window_start to=$&window_stop
let stress_each[9] = stress_9
let stress_pair = abs(v("xbridge.hs_in__xm22") - v("xbridge.vin__xm22"))
meas tran stress_10 max stress_pair from=$&window_start to=$&window_stop
let stress_each[10] = stress_10
let stress_pair = abs(v("xbridge.hs_in__xm22") - v("xbridge.xdeadtime_fast__xm22"))
meas tran stress_11 max stress_pair from=$&window_start to=$&window_stop
let stress_each[11] = stress_11
let stress_pair = abs(v("xbridge.hs_in__xm28") - v("xbridge.xdriver_hs_stage1__xm28"))
meas tran stress_12 max stress_pair from=$&window_start to=$&window_stop
let stress_each[12] = stress_12
let stress_pair = abs(v("xbridge.hs_in__xm39") - v("xbridge.xdriver_hs_stage1__xm39"))
meas tran stress_13 max stress_pair from=$&window_start to=$&window_stop
let stress_each[13] = stress_13
let stress_pair = abs(v("xbridge.ls_gate__xm1") - v("xbridge.lx__xm1"))
meas tran stress_14 max stress_pair from=$&window_start to=$&window_stop
let stress_each[14] = stress_14
let stress_pair = abs(v("xbridge.ls_gate__xm16") - v("xbridge.ls_pre__xm16"))
meas tran stress_15 max stress_pair from=$&window_start to=$&window_stop
let stress_each[15] = stress_15
let stress_pair = abs(v("xbridge.ls_gate__xm16") - v("xbridge.vss__xm16"))
meas tran stress_16 max stress_pair from=$&window_start to=$&window_stop
let stress_each[16] = stress_16
let stress_pair = abs(v("xbridge.ls_gate__xm9") - v("xbridge.ls_pre__xm9"))
meas tran stress_17 max stress_pair from=$&window_start to=$&window_stop
let stress_each[17] = stress_17
let stress_pair = abs(v("xbridge.ls_gate__xm9") - v("xbridge.vin__xm9"))
meas tran stress_18 max stress_pair from=$&window_start to=$&window_stop
let stress_each[18] = stress_18
let stress_pair = abs(v("xbridge.ls_in__xm15") - v("xbridge.xdriver_ls_stage1__xm15"))
meas tran stress_19 max stress_pair from=$&window_start to=$&window_stop
let stress_each[19] = stress_19
let stress_pair = abs(v("xbridge.ls_in__xm27") - v("xbridge.vin__xm27"))
meas tran stress_20 max stress_pair from=$&window_start to=$&window_stop
let stress_each[20] = stress_20
let stress_pair = abs(v("xbridge.ls_in__xm34") - v("xbridge.xdriver_ls_stage1__xm34"))
meas tran stress_21 max stress_pair from=$&window_start to=$&window_stop
let stress_each[21] = stress_21
let stress_pair = abs(v("xbridge.ls_in__xm41") - v("xbridge.vin__xm41"))
meas tran stress_22 max stress_pair from=$&window_start to=$&window_stop
let stress_each[22] = stress_22
let stress_pair = abs(v("xbridge.ls_in__xm41") - v("xbridge.xdeadtime_low_b__xm41"))
meas tran stress_23 max stress_pair from=$&window_start to=$&window_stop
let stress_each[23] = stress_23
let stress_pair = abs(v("xbridge.ls_in__xm49") - v("xbridge.xdeadtime_xls"))
meas tran stress_24 max stress_pair from=$&window_start to=$&window_stop
let stress_each[24] = stress_24
let stress_pair = abs(v("xbridge.ls_pre__xm11") - v("xbridge.vss__xm11"))
meas tran stress_25 max stress_pair from=$&window_start to=$&window_stop
let stress_each[25] = stress_25
let stress_pair = abs(v("xbridge.ls_pre__xm11") - v("xbridge.xdriver_ls_stage3__xm11"))
meas tran stress_26 max stress_pair from=$&window_start to=$&window_stop
let stress_each[26] = stress_26
let stress_pair = abs(v("xbridge.ls_pre__xm23") - v("xbridge.vin__xm23"))
meas tran stress_27 max stress_pair from=$&window_start to=$&window_stop
let stress_each[27] = stress_27
let stress_pair = abs(v("xbridge.ls_pre__xm23") - v("xbridge.xdriver_ls_stage3__xm23"))
meas tran stress_28 max stress_pair from=$&window_start to=$&window_stop
let stress_each[28] = stress_28
let stress_pair = abs(v("xbridge.ls_pre__xm6") - v("xbridge.xdriver_hs_foot__xm6"))
meas tran stress_29 max stress_pair from=$&window_start to=$&window_stop
let stress_each[29] = stress_29
let stress_pair = abs(v("xbridge.lx__xm1") - v("xbridge.vss__xm1"))
meas tran stress_30 max stress_pair from=$&window_start to=$&window_stop
let stress_each[30] = stress_30
let stress_pair = abs(v("xbridge.lx__xm4") - v("xbridge.vin__xm4"))
meas tran stress_31 max stress_pair from=$&window_start to=$&window_stop
let stress_each[31] = stress_31
let stress_pair = abs(v("xbridge.pwm__xm19") - v("xbridge.xdeadtime_xin"))
meas tran stress_32 max stress_pair from=$&window_start to=$&window_stop
let stress_each[32] = stress_32
let stress_pair = abs(v("xbridge.pwm__xm50") - v("xbridge.xdeadtime_pwm_b__xm50"))
meas tran stress_33 max stress_pair from=$&window_start to=$&window_stop
let stress_each[33] = stress_33
let stress_pair = abs(v("xbridge.vin__xm10") - v("xbridge.xdriver_ls_stage2__xm10"))
meas tran stress_34 max stress_pair from=$&window_start to=$&window_stop
let stress_each[34] = stress_34
let stress_pair = abs(v("xbridge.vin__xm20") - v("xbridge.xdriver_hs_stage2__xm20"))
meas tran stress_35 max stress_pair from=$&window_start to=$&window_stop
let stress_each[35] = stress_35
let stress_pair = abs(v("xbridge.vin__xm21") - v("xbridge.xdeadtime_pwm_e__xm21"))
meas tran stress_36 max stress_pair from=$&window_start to=$&window_stop
let stress_each[36] = stress_36
let stress_pair = abs(v("xbridge.vin__xm24") - v("xbridge.xdriver_hs_stage3__xm24"))
meas tran stress_37 max stress_pair from=$&window_start to=$&window_stop
let stress_each[37] = stress_37
let stress_pair = abs(v("xbridge.vin__xm25") - v("xbridge.xdeadtime_fast_b__xm25"))
meas tran stress_38 max stress_pair from=$&window_start to=$&window_stop
let stress_each[38] = stress_38
let stress_pair = abs(v("xbridge.vin__xm28") - v("xbridge.xdriver_hs_stage1__xm28"))
meas tran stress_39 max stress_pair from=$&window_start to=$&window_stop
let stress_each[39] = stress_39
let stress_pair = abs(v("xbridge.vin__xm3") - v("xbridge.xdriver_hs_stage5__xm3"))
meas tran stress_40 max stress_pair from=$&window_start to=$&window_stop
let stress_each[40] = stress_40
let stress_pair = abs(v("xbridge.vin__xm31") - v("xbridge.xdriver_hs_stage4__xm31"))
meas tran stress_41 max stress_pair from=$&window_start to=$&window_stop
let stress_each[41] = stress_41
let stress_pair = abs(v("xbridge.vin__xm33") - v("xbridge.xdeadtime_xlo"))
meas tran stress_42 max stress_pair from=$&window_start to=$&window_stop
let stress_each[42] = stress_42
let stress_pair = abs(v("xbridge.vin__xm34") - v("xbridge.xdriver_ls_stage1__xm34"))
meas tran stress_43 max stress_pair from=$&window_start to=$&window_stop
let stress_each[43] = stress_43
let stress_pair = abs(v("xbridge.vin__xm40") - v("xbridge.xdeadtime_pwm_b__xm40"))
meas tran stress_44 max stress_pair from=$&window_start to=$&window_stop
let stress_each[44] = stress_44
let stress_pair = abs(v("xbridge.vin__xm45") - v("xbridge.xdeadtime_delay2__xm45"))
meas tran stress_45 max stress_pair from=$&window_start to=$&window_stop
let stress_each[45] = stress_45
let stress_pair = abs(v("xbridge.vin__xm47") - v("xbridge.xdeadtime_fast__xm47"))
meas tran stress_46 max stress_pair from=$&window_start to=$&window_stop
let stress_each[46] = stress_46
let stress_pair = abs(v("xbridge.vin__xm48") - v("xbridge.xdriver_ls_stage3__xm48"))
meas tran stress_47 max stress_pair from=$&window_start to=$&window_stop
let stress_each[47] = stress_47
let stress_pair = abs(v("xbridge.vin__xm5") - v("xbridge.xdeadtime_delay2_r__xm5"))
meas tran stress_48 max stress_pair from=$&window_start to=$&window_stop
let stress_each[48] = stress_48
let stress_pair = abs(v("xbridge.vin__xm50") - v("xbridge.xdeadtime_pwm_b__xm50"))
meas tran stress_49 max stress_pair from=$&window_start to=$&window_stop
let stress_each[49] = stress_49
let stress_pair = abs(v("xbridge.vss__xm12") - v("xbridge.xdeadtime_delay2__xm12"))
meas tran stress_50 max stress_pair from=$&window_start to=$&window_stop
let stress_each[50] = stress_50
let stress_pair = abs(v("xbridge.vss__xm13") - v("xbridge.xdriver_hs_stage5__xm13"))
meas tran stress_51 max stress_pair from=$&window_start to=$&window_stop
let stress_each[51] = stress_51
let stress_pair = abs(v("xbridge.vss__xm15") - v("xbridge.xdriver_ls_stage1__xm15"))
meas tran stress_52 max stress_pair from=$&window_start to=$&window_stop
let stress_each[52] = stress_52
let stress_pair = abs(v("xbridge.vss__xm17") - v("xbridge.xdeadtime_fast__xm17"))
meas tran stress_53 max stress_pair from=$&window_start to=$&window_stop
let stress_each[53] = stress_53
let stress_pair = abs(v("xbridge.vss__xm26") - v("xbridge.xdeadtime_delay2_r__xm26"))
meas tran stress_54 max stress_pair from=$&window_start to=$&window_stop
let stress_each[54] = stress_54
let stress_pair = abs(v("xbridge.vss__xm29") - v("xbridge.xdriver_ls_stage2__xm29"))
meas tran stress_55 max stress_pair from=$&window_start to=$&window_stop
let stress_each[55] = stress_55
let stress_pair = abs(v("xbridge.vss__xm30") - v("xbridge.xdeadtime_delay2_c__xm30"))
meas tran stress_56 max stress_pair from=$&window_start to=$&window_stop
let stress_each[56] = stress_56
let stress_pair = abs(v("xbridge.vss__xm32") - v("xbridge.xdriver_hs_stage2__xm32"))
meas tran stress_57 max stress_pair from=$&window_start to=$&window_stop
let stress_each[57] = stress_57
let stress_pair = abs(v("xbridge.vss__xm35") - v("xbridge.xdeadtime_pwm_e__xm35"))
meas tran stress_58 max stress_pair from=$&window_start to=$&window_stop
let stress_each[58] = stress_58
let stress_pair = abs(v("xbridge.vss__xm36") - v("xbridge.xdeadtime_low_b__xm36"))
meas tran stress_59 max stress_pair from=$&window_start to=$&window_stop
let stress_each[59] = stress_59
let stress_pair = abs(v("xbridge.vss__xm37") - v("xbridge.xdriver_ls_stage3__xm37"))
meas tran stress_60 max stress_pair from=$&window_start to=$&window_stop
let stress_each[60] = stress_60
let stress_pair = abs(v("xbridge.vss__xm38") - v("xbridge.xdeadtime_fast_b__xm38"))
meas tran stress_61 max stress_pair from=$&window_start to=$&window_stop
let stress_each[61] = stress_61
let stress_pair = abs(v("xbridge.vss__xm39") - v("xbridge.xdriver_hs_stage1__xm39"))
meas tran stress_62 max stress_pair from=$&window_start to=$&window_stop
let stress_each[62] = stress_62
let stress_pair = abs(v("xbridge.vss__xm42") - v("xbridge.xdriver_hs_stage3__xm42"))
meas tran stress_63 max stress_pair from=$&window_start to=$&window_stop
let stress_each[63] = stress_63
let stress_pair = abs(v("xbridge.vss__xm43") - v("xbridge.xdeadtime_xls"))
meas tran stress_64 max stress_pair from=$&window_start to=$&window_stop
let stress_each[64] = stress_64
let stress_pair = abs(v("xbridge.vss__xm44") - v("xbridge.xdeadtime_xin"))
meas tran stress_65 max stress_pair from=$&window_start to=$&window_stop
let stress_each[65] = stress_65
let stress_pair = abs(v("xbridge.vss__xm46") - v("xbridge.xdeadtime_low_b__xm46"))
meas tran stress_66 max stress_pair from=$&window_start to=$&window_stop
let stress_each[66] = stress_66
let stress_pair = abs(v("xbridge.vss__xm6") - v("xbridge.xdriver_hs_foot__xm6"))
meas tran stress_67 max stress_pair from=$&window_start to=$&window_stop
let stress_each[67] = stress_67
let stress_pair = abs(v("xbridge.vss__xm8") - v("xbridge.xdriver_hs_stage4__xm8"))
meas tran stress_68 max stress_pair from=$&window_start to=$&window_stop
let stress_each[68] = stress_68
let stress_pair = abs(v("xbridge.xdeadtime_delay2__xm12") - v("xbridge.xdeadtime_delay2_c__xm12"))
meas tran stress_69 max stress_pair from=$&window_start to=$&window_stop
let stress_each[69] = stress_69
let stress_pair = abs(v("xbridge.xdeadtime_delay2__xm18") - v("xbridge.xdeadtime_xlo"))
meas tran stress_70 max stress_pair from=$&window_start to=$&window_stop
let stress_each[70] = stress_70
let stress_pair = abs(v("xbridge.xdeadtime_delay2__xm36") - v("xbridge.xdeadtime_low_b__xm36"))
meas tran stress_71 max stress_pair from=$&window_start to=$&window_stop
let stress_each[71] = stress_71
let stress_pair = abs(v("xbridge.xdeadtime_delay2__xm45") - v("xbridge.xdeadtime_delay2_c"))
meas tran stress_72 max stress_pair from=$&window_start to=$&window_stop
let stress_each[72] = stress_72
let stress_pair = abs(v("xbridge.xdeadtime_delay2_r__xm26") - v("xbridge.xdeadtime_pwm_e__xm26"))
meas tran stress_73 max stress_pair from=$&window_start to=$&window_stop
let stress_each[73] = stress_73
let stress_pair = abs(v("xbridge.xdeadtime_delay2_r__xm5") - v("xbridge.xdeadtime_pwm_e__xm5"))
meas tran stress_74 max stress_pair from=$&window_start to=$&window_stop
let stress_each[74] = stress_74
let stress_pair = abs(v("xbridge.xdeadtime_fast__xm17") - v("xbridge.xdeadtime_fast_b__xm17"))
meas tran stress_75 max stress_pair from=$&window_start to=$&window_stop
let stress_each[75] = stress_75
let stress_pair = abs(v("xbridge.xdeadtime_fast__xm33") - v("xbridge.xdeadtime_xlo"))
meas tran stress_76 max stress_pair from=$&window_start to=$&window_stop
let stress_each[76] = stress_76
let stress_pair = abs(v("xbridge.xdeadtime_fast__xm46") - v("xbridge.xdeadtime_low_b__xm46"))
meas tran stress_77 max stress_pair from=$&window_start to=$&window_stop
let stress_each[77] = stress_77
let stress_pair = abs(v("xbridge.xdeadtime_fast__xm47") - v("xbridge.xdeadtime_fast_b__xm47"))
meas tran stress_78 max stress_pair from=$&window_start to=$&window_stop
let stress_each[78] = stress_78
let stress_pair = abs(v("xbridge.xdeadtime_fast_b__xm25") - v("xbridge.xdeadtime_pwm_e__xm25"))
meas tran stress_79 max stress_pair from=$&window_start to=$&window_stop
let stress_each[79] = stress_79
let stress_pair = abs(v("xbridge.xdeadtime_fast_b__xm38") - v("xbridge.xdeadtime_pwm_e__xm38"))
meas tran stress_80 max stress_pair from=$&window_start to=$&window_stop
let stress_each[80] = stress_80
let stress_pair = abs(v("xbridge.xdeadtime_low_b__xm18") - v("xbridge.xdeadtime_xlo"))
meas tran stress_81 max stress_pair from=$&window_start to=$&window_stop
let stress_each[81] = stress_81
let stress_pair = abs(v("xbridge.xdeadtime_low_b__xm49") - v("xbridge.xdeadtime_xls"))
meas tran stress_82 max stress_pair from=$&window_start to=$&window_stop
let stress_each[82] = stress_82
let stress_pair = abs(v("xbridge.xdeadtime_pwm_b__xm19") - v("xbridge.xdeadtime_xin"))
meas tran stress_83 max stress_pair from=$&window_start to=$&window_stop
let stress_each[83] = stress_83
let stress_pair = abs(v("xbridge.xdeadtime_pwm_b__xm21") - v("xbridge.xdeadtime_pwm_e__xm21"))
meas tran stress_84 max stress_pair from=$&window_start to=$&window_stop
let stress_each[84] = stress_84
let stress_pair = abs(v("xbridge.xdeadtime_pwm_b__xm35") - v("xbridge.xdeadtime_pwm_e__xm35"))
meas tran stress_85 max stress_pair from=$&window_start to=$&window_stop
let stress_each[85] = stress_85
let stress_pair = abs(v("xbridge.xdriver_hs_foot__xm7") - v("xbridge.xdriver_hs_stage5__xm7"))
meas tran stress_86 max stress_pair from=$&window_start to=$&window_stop
let stress_each[86] = stress_86
let stress_pair = abs(v("xbridge.xdriver_hs_stage1__xm20") - v("xbridge.xdriver_hs_stage2__xm20"))
meas tran stress_87 max stress_pair from=$&window_start to=$&window_stop
let stress_each[87] = stress_87
let stress_pair = abs(v("xbridge.xdriver_hs_stage1__xm32") - v("xbridge.xdriver_hs_stage2__xm32"))
meas tran stress_88 max stress_pair from=$&window_start to=$&window_stop
let stress_each[88] = stress_88
let stress_pair = abs(v("xbridge.xdriver_hs_stage2__xm24") - v("xbridge.xdriver_hs_stage3__xm24"))
meas tran stress_89 max stress_pair from=$&window_start to=$&window_stop
let stress_each[89] = stress_89
let stress_pair = abs(v("xbridge.xdriver_hs_stage2__xm42") - v("xbridge.xdriver_hs_stage3__xm42"))
meas tran stress_90 max stress_pair from=$&window_start to=$&window_stop
let stress_each[90] = stress_90
let stress_pair = abs(v("xbridge.xdriver_hs_stage3__xm31") - v("xbridge.xdriver_hs_stage4__xm31"))
meas tran stress_91 max stress_pair from=$&window_start to=$&window_stop
let stress_each[91] = stress_91
let stress_pair = abs(v("xbridge.xdriver_hs_stage3__xm8") - v("xbridge.xdriver_hs_stage4__xm8"))
meas tran stress_92 max stress_pair from=$&window_start to=$&window_stop
let stress_each[92] = stress_92
let stress_pair = abs(v("xbridge.xdriver_hs_stage4__xm13") - v("xbridge.xdriver_hs_stage5__xm13"))
meas tran stress_93 max stress_pair from=$&window_start to=$&window_stop
let stress_each[93] = stress_93
let stress_pair = abs(v("xbridge.xdriver_hs_stage4__xm3") - v("xbridge.xdriver_hs_stage5__xm3"))
meas tran stress_94 max stress_pair from=$&window_start to=$&window_stop
let stress_each[94] = stress_94
let stress_pair = abs(v("xbridge.xdriver_ls_stage1__xm10") - v("xbridge.xdriver_ls_stage2__xm10"))
meas tran stress_95 max stress_pair from=$&window_start to=$&window_stop
let stress_each[95] = stress_95
let stress_pair = abs(v("xbridge.xdriver_ls_stage1__xm29") - v("xbridge.xdriver_ls_stage2__xm29"))
meas tran stress_96 max stress_pair from=$&window_start to=$&window_stop
let stress_each[96] = stress_96
let stress_pair = abs(v("xbridge.xdriver_ls_stage2__xm37") - v("xbridge.xdriver_ls_stage3__xm37"))
meas tran stress_97 max stress_pair from=$&window_start to=$&window_stop
let stress_each[97] = stress_97
let stress_pair = abs(v("xbridge.xdriver_ls_stage2__xm48") - v("xbridge.xdriver_ls_stage3__xm48"))
meas tran stress_98 max stress_pair from=$&window_start to=$&window_stop
let stress_each[98] = stress_98
let stress_max_v = vecmax(stress_each)
* END GENERATED STRESS PAIRS

echo "vout_min_v = $&vout_min_v"
echo "vout_max_v = $&vout_max_v"
echo "ripple_mv = $&ripple_mv"
echo "efficiency_pct = $&efficiency_pct"
echo "stored_energy_nj = $&stored_energy_nj"
echo "stress_max_v = $&stress_max_v"
echo "latch_duty = $&latch_duty"
echo "duty_margin = $&duty_margin"
echo "drift_mv = $&drift_mv"
echo "input_power_mw = $&input_power_mw"
quit
.endc
.end
