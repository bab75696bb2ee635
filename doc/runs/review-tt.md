# Design sweeps

Written by make review from signoff/sweeps/design.toml (schematic) and signoff/sweeps/cross.toml (extracted lna_core); do not edit.


| figure (tt; schematic of lna_match, lna_gbias, lna_core, lna_load, lna_bias and 1 more) | value |
|---|---|
| drain_shunt.gain_db_rd100 | 12.656 |
| drain_shunt.nf_db_rd100 | 3.6734 |
| drain_shunt.gain_db_rd150 | 15.89 |
| drain_shunt.nf_db_rd150 | 3.0072 |
| drain_shunt.gain_db_rd200 | 18.088 |
| drain_shunt.nf_db_rd200 | 2.7126 |
| neut_sweep.cgd_eff_ff | 81.353..81.366 |
| neut_sweep.cn_eff_ff | 0.00093651..166.34 |
| neut_sweep.residual_ff | -84.982..81.365 |
| neut_sweep.residual_pct | -104.46..99.999 |
| neut_sweep.residual_pct_cn0 | 99.999 |
| neut_sweep.residual_pct_cn75 | 23.326 |
| neut_sweep.residual_pct_cn100 | -2.2316 |
| neut_sweep.residual_pct_cn125 | -27.789 |
| neut_sweep.residual_pct_cn200 | -104.46 |
| s12_sweep.s11_max_db | -17.745..6.1001 |
| s12_sweep.s12_db | -59.387..-28.773 |
| s12_sweep.s21_db | 10.036..19.248 |
| s12_sweep.s12_db_cn0 | -38.988 |
| s12_sweep.s12_db_cn75 | -48.508 |
| s12_sweep.s12_db_cn100 | -59.387 |
| s12_sweep.s12_db_cn125 | -44.569 |
| s12_sweep.s12_db_cn200 | -28.773 |
| gate_resistance.nf_max_db | 2.4188..2.6084 |
| gate_resistance.nf_max_db_with | 2.6084 |
| gate_resistance.nf_max_db_without | 2.4188 |
| cm_kick.base | 0.68534 |
| cm_kick.early | 0.0088854 |
| cm_kick.late | 1.4596e-06 |
| cm_kick.cm_early_mv | 8.8854 |
| cm_kick.cm_decay_ratio | 0.00016427 |

results.tcl exit status: 0


| figure (tt; schematic of lna_match, lna_gbias, lna_core, lna_load, lna_bias and 1 more) | value |
|---|---|
| replica_ratio.ipair (vdd=1.62) | 0.0018443 |
| replica_ratio.irep (vdd=1.62) | 0.00031701 |
| replica_ratio.ipair_ma (vdd=1.62) | 1.8443 |
| replica_ratio.irep_ua (vdd=1.62) | 317.01 |
| replica_ratio.pair_ratio (vdd=1.62) | 0.89506 |
| replica_ratio.ipair (vdd=1.8) | 0.0020336 |
| replica_ratio.irep (vdd=1.8) | 0.00032585 |
| replica_ratio.ipair_ma (vdd=1.8) | 2.0336 |
| replica_ratio.irep_ua (vdd=1.8) | 325.85 |
| replica_ratio.pair_ratio (vdd=1.8) | 0.96014 |
| replica_ratio.ipair (vdd=1.98) | 0.0022208 |
| replica_ratio.irep (vdd=1.98) | 0.00033367 |
| replica_ratio.ipair_ma (vdd=1.98) | 2.2208 |
| replica_ratio.irep_ua (vdd=1.98) | 333.67 |
| replica_ratio.pair_ratio (vdd=1.98) | 1.0239 |

results.tcl exit status: 0


| figure (ff_cold_mim_high; schematic of lna_match, lna_gbias, lna_load, lna_bias, lna_buf) | value |
|---|---|
| sp.idd_op_ma | 5.3556 |
| sp.vout_op_v | 0.92455 |
| sp.s11_max_db | -12.29 |
| sp.s12_db | -50.092 |
| sp.s21_db | 14.947 |
| sp.mu_min | 1.5118 |
| sp.mu_cm_min | 1.5489 |

results.tcl exit status: 0
