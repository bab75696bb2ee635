* Capacitor pair with known Cgd and C_N, in the neut fixture's terms

.include $ROOT/benches/band.spice

CGDP gp dp 80f
CGDN gn dn 80f
CNP gn dp {cn}
CNN gp dn {cn}
CGSP gp 0 300f
CGSN gn 0 300f

VAGP gp 0 DC 0 AC 0
VAGN gn 0 DC 0 AC 0
VDP dp 0 DC 0 AC 1 0
VDN dn 0 DC 0 AC 1 180
