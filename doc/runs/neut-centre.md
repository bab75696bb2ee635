# Neutralization of the extracted core

Written by make neut-centre from sweeps/core.toml (the core_neut bench on the extracted lna_core); do not edit.


| figure (tt; extracted netlists) | value |
|---|---|
| core_neut.vgate_v | 0.71207 |
| core_neut.ipair_ma | 4.21 |
| core_neut.cgd_eff_ff | 89.058 |
| core_neut.cn_eff_ff | 88.472 |
| core_neut.residual_ff | 0.58683 |
| core_neut.residual_pct | 0.65892 |

results.tcl exit status at tt: 0


| figure (ss_hot; extracted netlists) | value |
|---|---|
| core_neut.vgate_v | 0.72403 |
| core_neut.ipair_ma | 4.2135 |
| core_neut.cgd_eff_ff | 86.355 |
| core_neut.cn_eff_ff | 100.96 |
| core_neut.residual_ff | -14.608 |
| core_neut.residual_pct | -16.916 |

results.tcl exit status at ss_hot: 0


| figure (ss_cold; extracted netlists) | value |
|---|---|
| core_neut.vgate_v | 0.79104 |
| core_neut.ipair_ma | 4.1888 |
| core_neut.cgd_eff_ff | 86.483 |
| core_neut.cn_eff_ff | 100.96 |
| core_neut.residual_ff | -14.481 |
| core_neut.residual_pct | -16.744 |

results.tcl exit status at ss_cold: 0


| figure (ff_cold; extracted netlists) | value |
|---|---|
| core_neut.vgate_v | 0.70732 |
| core_neut.ipair_ma | 4.208 |
| core_neut.cgd_eff_ff | 91.953 |
| core_neut.cn_eff_ff | 76.994 |
| core_neut.residual_ff | 14.959 |
| core_neut.residual_pct | 16.268 |

results.tcl exit status at ff_cold: 0


| figure (tt_mim_low; extracted netlists) | value |
|---|---|
| core_neut.vgate_v | 0.71207 |
| core_neut.ipair_ma | 4.21 |
| core_neut.cgd_eff_ff | 89.058 |
| core_neut.cn_eff_ff | 76.994 |
| core_neut.residual_ff | 12.064 |
| core_neut.residual_pct | 13.546 |

results.tcl exit status at tt_mim_low: 0


| figure (tt_mim_high; extracted netlists) | value |
|---|---|
| core_neut.vgate_v | 0.71207 |
| core_neut.ipair_ma | 4.21 |
| core_neut.cgd_eff_ff | 89.058 |
| core_neut.cn_eff_ff | 100.96 |
| core_neut.residual_ff | -11.905 |
| core_neut.residual_pct | -13.367 |

results.tcl exit status at tt_mim_high: 0
