# Neutralization residual tests

group neut {
    test under_neutralized {
        set r [spice neut_under]
        clean $r
        near $r cgd_eff_ff 80 0.01
        near $r cn_eff_ff 60 0.01
        near $r residual_ff 20 0.01
        near $r residual_pct 25 0.01
    }

    test over_neutralized {
        set r [spice neut_over]
        clean $r
        near $r cgd_eff_ff 80 0.01
        near $r cn_eff_ff 100 0.01
        near $r residual_ff -20 0.01
        near $r residual_pct -25 0.01
    }

    test drains_not_named {
        fails_loudly [spice neut_unnamed] {residual_ff residual_pct}
    }
}
