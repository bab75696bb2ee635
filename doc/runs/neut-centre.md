# Neutralization of the extracted core

Written by make neut-centre from signoff/sweeps/core.toml (the core_neut bench on the extracted lna_core); do not edit.


| figure (tt; extracted netlists) | value |
|---|---|
| core_neut.vgate_v | 0.71207 |
| core_neut.ipair_ma | 4.21 |
| core_neut.cgd_eff_ff | 89.504 |
| core_neut.cn_eff_ff | 88.52 |
| core_neut.residual_ff | 0.98391 |
| core_neut.residual_pct | 1.0993 |

results.tcl exit status at tt: 0


| figure (ss_hot; extracted netlists) | value |
|---|---|
| core_neut.vgate_v | 0.72403 |
| core_neut.ipair_ma | 4.2135 |
| core_neut.cgd_eff_ff | 86.801 |
| core_neut.cn_eff_ff | 101.99 |
| core_neut.residual_ff | -15.189 |
| core_neut.residual_pct | -17.498 |

results.tcl exit status at ss_hot: 0


| figure (ss_cold; extracted netlists) | value |
|---|---|
| core_neut.vgate_v | 0.79104 |
| core_neut.ipair_ma | 4.1888 |
| core_neut.cgd_eff_ff | 86.929 |
| core_neut.cn_eff_ff | 101.99 |
| core_neut.residual_ff | -15.061 |
| core_neut.residual_pct | -17.326 |

results.tcl exit status at ss_cold: 0


| figure (ff_cold; extracted netlists) | value |
|---|---|
| core_neut.vgate_v | 0.70732 |
| core_neut.ipair_ma | 4.208 |
| core_neut.cgd_eff_ff | 92.399 |
| core_neut.cn_eff_ff | 76.319 |
| core_neut.residual_ff | 16.08 |
| core_neut.residual_pct | 17.403 |

results.tcl exit status at ff_cold: 0


| figure (tt_mim_low; extracted netlists) | value |
|---|---|
| core_neut.vgate_v | 0.71207 |
| core_neut.ipair_ma | 4.21 |
| core_neut.cgd_eff_ff | 89.504 |
| core_neut.cn_eff_ff | 76.319 |
| core_neut.residual_ff | 13.185 |
| core_neut.residual_pct | 14.732 |

results.tcl exit status at tt_mim_low: 0


| figure (tt_mim_high; extracted netlists) | value |
|---|---|
| core_neut.vgate_v | 0.71207 |
| core_neut.ipair_ma | 4.21 |
| core_neut.cgd_eff_ff | 89.504 |
| core_neut.cn_eff_ff | 101.99 |
| core_neut.residual_ff | -12.486 |
| core_neut.residual_pct | -13.95 |

results.tcl exit status at tt_mim_high: 0
