# Design sweeps

Written by make review from sweeps/design.toml (schematic) and sweeps/cross.toml (extracted lna_core); do not edit.


| figure (tt; schematic of lna_match, lna_gbias, lna_core, lna_load, lna_bias and 1 more) | value |
|---|---|
| drain_shunt.gain_db_rd100 | 12.248 |
| drain_shunt.nf_db_rd100 | 3.9635 |
| drain_shunt.gain_db_rd150 | 15.531 |
| drain_shunt.nf_db_rd150 | 3.208 |
| drain_shunt.gain_db_rd200 | 17.78 |
| drain_shunt.nf_db_rd200 | 2.8707 |
| neut_sweep.cgd_eff_ff | 82.551..82.565 |
| neut_sweep.cn_eff_ff | 0.00089462..168.98 |
| neut_sweep.residual_ff | -86.431..82.564 |
| neut_sweep.residual_pct | -104.7..99.999 |
| neut_sweep.residual_pct_cn0 | 99.999 |
| neut_sweep.residual_pct_cn75 | 23.237 |
| neut_sweep.residual_pct_cn100 | -2.3507 |
| neut_sweep.residual_pct_cn125 | -27.938 |
| neut_sweep.residual_pct_cn200 | -104.7 |
| s12_sweep.s11_max_db | -20.028..5.729 |
| s12_sweep.s12_db | -56.811..-28.441 |
| s12_sweep.s21_db | 8.2755..18.293 |
| s12_sweep.s12_db_cn0 | -39.473 |
| s12_sweep.s12_db_cn75 | -48.852 |
| s12_sweep.s12_db_cn100 | -56.812 |
| s12_sweep.s12_db_cn125 | -44.925 |
| s12_sweep.s12_db_cn200 | -28.441 |
| gate_resistance.nf_max_db | 2.5672..2.7604 |
| gate_resistance.nf_max_db_with | 2.7604 |
| gate_resistance.nf_max_db_without | 2.5672 |
| cm_kick.base | 0.56036 |
| cm_kick.early | 0.0080451 |
| cm_kick.late | 1.4313e-06 |
| cm_kick.cm_early_mv | 8.0451 |
| cm_kick.cm_decay_ratio | 0.00017791 |

results.tcl exit status: 0


| figure (tt; schematic of lna_match, lna_gbias, lna_core, lna_load, lna_bias and 1 more) | value |
|---|---|
| replica_ratio.ipair (vdd=1.62) | 0.0019643 |
| replica_ratio.irep (vdd=1.62) | 0.00033711 |
| replica_ratio.ipair_ma (vdd=1.62) | 1.9643 |
| replica_ratio.irep_ua (vdd=1.62) | 337.11 |
| replica_ratio.pair_ratio (vdd=1.62) | 0.89645 |
| replica_ratio.ipair (vdd=1.8) | 0.0021685 |
| replica_ratio.irep (vdd=1.8) | 0.0003466 |
| replica_ratio.ipair_ma (vdd=1.8) | 2.1684 |
| replica_ratio.irep_ua (vdd=1.8) | 346.6 |
| replica_ratio.pair_ratio (vdd=1.8) | 0.96251 |
| replica_ratio.ipair (vdd=1.98) | 0.0023706 |
| replica_ratio.irep (vdd=1.98) | 0.00035495 |
| replica_ratio.ipair_ma (vdd=1.98) | 2.3706 |
| replica_ratio.irep_ua (vdd=1.98) | 354.95 |
| replica_ratio.pair_ratio (vdd=1.98) | 1.0275 |

results.tcl exit status: 0


| figure (ff_cold_mim_high; schematic of lna_match, lna_gbias, lna_load, lna_bias, lna_buf) | value |
|---|---|
| sp.idd_op_ma | 5.2089 |
| sp.vout_op_v | 0.77611 |
| sp.s11_max_db | -14.234 |
| sp.s12_db | -50.521 |
| sp.s21_db | 12.823 |
| sp.mu_min | 1.3701 |
| sp.mu_cm_min | 1.3897 |

results.tcl exit status: 0
