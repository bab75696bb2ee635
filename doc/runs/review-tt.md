# Design sweeps

Written by make review from signoff/sweeps/design.toml (schematic) and signoff/sweeps/cross.toml (extracted lna_core); do not edit.


| figure (tt; schematic of lna_match, lna_gbias, lna_core, lna_load, lna_bias and 1 more) | value |
|---|---|
| drain_shunt.gain_db_rd100 | 12.237 |
| drain_shunt.nf_db_rd100 | 3.967 |
| drain_shunt.gain_db_rd150 | 15.486 |
| drain_shunt.nf_db_rd150 | 3.2242 |
| drain_shunt.gain_db_rd200 | 17.702 |
| drain_shunt.nf_db_rd200 | 2.8915 |
| neut_sweep.cgd_eff_ff | 82.519..82.533 |
| neut_sweep.cn_eff_ff | 0.00089994..167.06 |
| neut_sweep.residual_ff | -84.543..82.532 |
| neut_sweep.residual_pct | -102.45..99.999 |
| neut_sweep.residual_pct_cn0 | 99.999 |
| neut_sweep.residual_pct_cn75 | 24.08 |
| neut_sweep.residual_pct_cn100 | -1.2266 |
| neut_sweep.residual_pct_cn125 | -26.533 |
| neut_sweep.residual_pct_cn200 | -102.45 |
| s12_sweep.s11_max_db | -19.165..4.536 |
| s12_sweep.s12_db | -59.115..-29.454 |
| s12_sweep.s21_db | 9.6143..18.605 |
| s12_sweep.s12_db_cn0 | -39.281 |
| s12_sweep.s12_db_cn75 | -48.709 |
| s12_sweep.s12_db_cn100 | -59.115 |
| s12_sweep.s12_db_cn125 | -45.631 |
| s12_sweep.s12_db_cn200 | -29.454 |
| gate_resistance.nf_max_db | 2.5824..2.779 |
| gate_resistance.nf_max_db_with | 2.779 |
| gate_resistance.nf_max_db_without | 2.5824 |
| cm_kick.base | 0.68659 |
| cm_kick.early | 0.0090897 |
| cm_kick.late | 1.4463e-06 |
| cm_kick.cm_early_mv | 9.0897 |
| cm_kick.cm_decay_ratio | 0.00015912 |

results.tcl exit status: 0


| figure (tt; schematic of lna_match, lna_gbias, lna_core, lna_load, lna_bias and 1 more) | value |
|---|---|
| replica_ratio.ipair (vdd=1.62) | 0.0018454 |
| replica_ratio.irep (vdd=1.62) | 0.00031702 |
| replica_ratio.ipair_ma (vdd=1.62) | 1.8454 |
| replica_ratio.irep_ua (vdd=1.62) | 317.02 |
| replica_ratio.pair_ratio (vdd=1.62) | 0.89553 |
| replica_ratio.ipair (vdd=1.8) | 0.0020345 |
| replica_ratio.irep (vdd=1.8) | 0.00032585 |
| replica_ratio.ipair_ma (vdd=1.8) | 2.0345 |
| replica_ratio.irep_ua (vdd=1.8) | 325.85 |
| replica_ratio.pair_ratio (vdd=1.8) | 0.96057 |
| replica_ratio.ipair (vdd=1.98) | 0.0022217 |
| replica_ratio.irep (vdd=1.98) | 0.00033367 |
| replica_ratio.ipair_ma (vdd=1.98) | 2.2217 |
| replica_ratio.irep_ua (vdd=1.98) | 333.67 |
| replica_ratio.pair_ratio (vdd=1.98) | 1.0243 |

results.tcl exit status: 0


| figure (ff_cold_mim_high; schematic of lna_match, lna_gbias, lna_load, lna_bias, lna_buf) | value |
|---|---|
| sp.idd_op_ma | 5.1854 |
| sp.vout_op_v | 0.92842 |
| sp.s11_max_db | -13.23 |
| sp.s12_db | -49.677 |
| sp.s21_db | 13.783 |
| sp.mu_min | 1.4779 |
| sp.mu_cm_min | 1.5101 |

results.tcl exit status: 0
