* 2.4 GHz differential LNA, top level

.include ind_q10.spice

.subckt lna VDD VSS RFIN_P RFIN_N RFOUT_P RFOUT_N EN STEP lg=7.9n ls=1.4n ld=11.4n
* Lg and Ls are tuned on the extracted core with C_ex at 8 x 8 um: the smaller gate capacitance raises
* the stage gain, so the pair, R_D and the followers count less in F, and Lg + Ls resonate it near
* 2.44 GHz. Ls = 1.4 nH lowers the input loop's Q and so the stage gain at the slow corners, whose
* IIP3 the followers set, by about 0.5 dB against 1.3 nH for 0.01 dB of NF. Lg = 7.9 nH holds S11 below
* -11 dB at the slow corners, where 7.8 nH moves the input resonance above the band. Ld resonates the
* drains (device, C_N, follower, wiring and lna_step's switch, off) near 2.43 GHz; 11.4 nH with the
* switch in place, where 12.2 nH served without it.

* gain step, input part: a switched shunt across the input pins, on with STEP high
Xstepin VSS RFIN_P RFIN_N STEP lna_step_in

* input match
Xmatch RFIN_P RFIN_N LGP LGN lna_match
XLgp LGP GGP ind_q10 L={lg}
XLgn LGN GGN ind_q10 L={lg}

* lumped gate resistance, as printed by layout/lna_core.tcl for the drawn gate path at 27 C: 104
* fingers contacted at both ends (poly and contacts 1.78 ohm), bars, vias, straps and bus 0.61 ohm.
* tc1 and tc2 about 27 C are fitted by the same script to the path with the kit's coefficients of
* poly, licon, mcon, vias and metals (sky130 resistor models, about 30 C).
Rgp GGP GP 2.39 tc1=1.524e-3 tc2=-2.592e-6
Rgn GGN GN 2.39 tc1=1.524e-3 tc2=-2.592e-6

* gate bias
Xgbias VREP GP GN VSS lna_gbias

* neutralized pair and replica
Xcore GP GN DP DN SP SN VREP DREP VSS lna_core

* lumped source resistance, as printed by layout/lna_core.tcl for the drawn source path at 27 C:
* source contacts 0.47 ohm, bars, vias, straps and plane 0.29 ohm; tc1 and tc2 fitted as for R_g
Rsp SP LSP 0.77 tc1=1.422e-3 tc2=-1.905e-6
Rsn SN LSN 0.77 tc1=1.422e-3 tc2=-1.905e-6
XLsp LSP VSS ind_q10 L={ls}
XLsn LSN VSS ind_q10 L={ls}

* drain tanks and shunts to the common-mode node
XLdp DP VCM ind_q10 L={ld}
XLdn DN VCM ind_q10 L={ld}
Xload VDD VCM DP DN lna_load

* gain step: a switched shunt across the drains, on with STEP high
Xstep VDD VSS DP DN STEP lna_step

* reference and replica feed
Xbias VDD VSS DREP VREPF NBIAS EN lna_bias

* break point of the replica loop for benches/loop.sp, between the replica follower (VREPF) and the
* replica's gate with R_B (VREP): a zero-valued source is a wire in every analysis
Vrep_probe VREP VREPF 0

* followers into the mixer
Xbufp VDD VSS DP RFOUT_P NBIAS lna_buf
Xbufn VDD VSS DN RFOUT_N NBIAS lna_buf

* wire-load estimates for the wiring outside the drawn core
* gate: 120 um of met3 from the gate inductor pad to the core, 0.08 fF/um
Cw_gp GP VSS 10f
Cw_gn GN VSS 10f
* drain: 150 um of met3 from the core to the drain inductor and the follower, 0.08 fF/um
Cw_dp DP VSS 12f
Cw_dn DN VSS 12f
* source: 60 um of met3 from the core to the source inductor, 0.08 fF/um
Cw_sp SP VSS 5f
Cw_sn SN VSS 5f
.ends lna
