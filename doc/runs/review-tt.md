# Design sweeps (schematic)

Written by make review from sweeps/design.toml; do not edit.


| figure (schematic, tt) | value |
|---|---|
| drain_shunt.gain_db_rd100 | 13.534 |
| drain_shunt.nf_db_rd100 | 3.853 |
| drain_shunt.gain_db_rd150 | 16.853 |
| drain_shunt.nf_db_rd150 | 3.1834 |
| drain_shunt.gain_db_rd200 | 19.156 |
| drain_shunt.nf_db_rd200 | 2.8882 |
| neut_sweep.cgd_eff_ff | 78.459..78.47 |
| neut_sweep.cn_eff_ff | 1.001..152.27 |
| neut_sweep.residual_ff | -73.808..77.469 |
| neut_sweep.residual_pct | -94.073..98.724 |
| neut_sweep.residual_pct_cn0 | 98.724 |
| neut_sweep.residual_pct_cn75 | 26.425 |
| neut_sweep.residual_pct_cn100 | 2.3256 |
| neut_sweep.residual_pct_cn125 | -21.774 |
| neut_sweep.residual_pct_cn200 | -94.073 |
| s12_sweep.s11_max_db | -22.828..2.7138 |
| s12_sweep.s12_db | -58.351..-30.454 |
| s12_sweep.s21_db | 7.3731..18.048 |
| s12_sweep.s12_db_cn0 | -41.186 |
| s12_sweep.s12_db_cn75 | -49.452 |
| s12_sweep.s12_db_cn100 | -58.351 |
| s12_sweep.s12_db_cn125 | -48.438 |
| s12_sweep.s12_db_cn200 | -30.454 |
| gate_resistance.nf_max_db | 2.8544..2.9583 |
| gate_resistance.nf_max_db_with | 2.9583 |
| gate_resistance.nf_max_db_without | 2.8544 |
| cm_kick.base | 0.56203 |
| cm_kick.early | 0.00786 |
| cm_kick.late | 1.4091e-06 |
| cm_kick.cm_early_mv | 7.86 |
| cm_kick.cm_decay_ratio | 0.00017928 |

results.tcl exit status: 0


| figure (schematic, tt) | value |
|---|---|
| replica_ratio.ipair (vdd=1.62) | 0.0019288 |
| replica_ratio.irep (vdd=1.62) | 8.4747e-05 |
| replica_ratio.ipair_ma (vdd=1.62) | 1.9288 |
| replica_ratio.irep_ua (vdd=1.62) | 84.747 |
| replica_ratio.pair_ratio (vdd=1.62) | 0.91036 |
| replica_ratio.ipair (vdd=1.8) | 0.0021474 |
| replica_ratio.irep (vdd=1.8) | 8.8053e-05 |
| replica_ratio.ipair_ma (vdd=1.8) | 2.1474 |
| replica_ratio.irep_ua (vdd=1.8) | 88.053 |
| replica_ratio.pair_ratio (vdd=1.8) | 0.97548 |
| replica_ratio.ipair (vdd=1.98) | 0.0023633 |
| replica_ratio.irep (vdd=1.98) | 9.0928e-05 |
| replica_ratio.ipair_ma (vdd=1.98) | 2.3633 |
| replica_ratio.irep_ua (vdd=1.98) | 90.928 |
| replica_ratio.pair_ratio (vdd=1.98) | 1.0396 |

results.tcl exit status: 0


| figure (schematic, ff_cold_mim_high) | value |
|---|---|
| sp.idd_op_ma | 4.8251 |
| sp.vout_op_v | 0.78846 |
| sp.s11_max_db | -23.308 |
| sp.s12_db | -54.36 |
| sp.s21_db | 12.761 |
| sp.mu_min | 1.3598 |
| sp.mu_cm_min | 1.3928 |

results.tcl exit status: 0
