# Design sweeps

Written by make review from sweeps/design.toml (schematic) and sweeps/cross.toml (extracted lna_core); do not edit.


| figure (tt; schematic of lna_match, lna_gbias, lna_core, lna_load, lna_bias and 1 more) | value |
|---|---|
| drain_shunt.gain_db_rd100 | 12.478 |
| drain_shunt.nf_db_rd100 | 3.8139 |
| drain_shunt.gain_db_rd150 | 15.736 |
| drain_shunt.nf_db_rd150 | 3.1229 |
| drain_shunt.gain_db_rd200 | 17.957 |
| drain_shunt.nf_db_rd200 | 2.8151 |
| neut_sweep.cgd_eff_ff | 82.551..82.565 |
| neut_sweep.cn_eff_ff | 0.00096673..168.98 |
| neut_sweep.residual_ff | -86.431..82.564 |
| neut_sweep.residual_pct | -104.7..99.999 |
| neut_sweep.residual_pct_cn0 | 99.999 |
| neut_sweep.residual_pct_cn75 | 23.237 |
| neut_sweep.residual_pct_cn100 | -2.3507 |
| neut_sweep.residual_pct_cn125 | -27.938 |
| neut_sweep.residual_pct_cn200 | -104.7 |
| s12_sweep.s11_max_db | -19.785..5.406 |
| s12_sweep.s12_db | -57.249..-29.174 |
| s12_sweep.s21_db | 9.9771..19.653 |
| s12_sweep.s12_db_cn0 | -39.864 |
| s12_sweep.s12_db_cn75 | -49.272 |
| s12_sweep.s12_db_cn100 | -57.249 |
| s12_sweep.s12_db_cn125 | -45.392 |
| s12_sweep.s12_db_cn200 | -29.174 |
| gate_resistance.nf_max_db | 2.5239..2.7171 |
| gate_resistance.nf_max_db_with | 2.7171 |
| gate_resistance.nf_max_db_without | 2.5239 |
| cm_kick.base | 0.65793 |
| cm_kick.early | 0.008467 |
| cm_kick.late | 1.4727e-06 |
| cm_kick.cm_early_mv | 8.467 |
| cm_kick.cm_decay_ratio | 0.00017394 |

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
| sp.idd_op_ma | 5.5912 |
| sp.vout_op_v | 0.90165 |
| sp.s11_max_db | -14.115 |
| sp.s12_db | -50.771 |
| sp.s21_db | 14.478 |
| sp.mu_min | 1.4946 |
| sp.mu_cm_min | 1.5263 |

results.tcl exit status: 0
