Garbled: one transient at a 1 ns step, so no window has 20 points a cycle
* Burst gains 0.5, 0.5, 0.9, 1, 1
.param ten=1u fin=2.44e9 tset=5n tw={10/fin}
.param ob1=250n ob2=500n ob3=750n ob4=1u ob5=2.5u
.param tstop={ten+ob5+tset+tw+5n}
VENV ENV 0 PWL(0 0
+ {ten+ob1-1n} 0 {ten+ob1} 0 {ten+ob1+0.5n} 1 {ten+ob1+tset} 1 {ten+ob1+tset+tw} 1 {ten+ob1+tset+tw+0.5n} 0
+ {ten+ob2-1n} 0 {ten+ob2} 0 {ten+ob2+0.5n} 1 {ten+ob2+tset} 1 {ten+ob2+tset+tw} 1 {ten+ob2+tset+tw+0.5n} 0
+ {ten+ob3-1n} 0 {ten+ob3} 0 {ten+ob3+0.5n} 1 {ten+ob3+tset} 1 {ten+ob3+tset+tw} 1 {ten+ob3+tset+tw+0.5n} 0
+ {ten+ob4-1n} 0 {ten+ob4} 0 {ten+ob4+0.5n} 1 {ten+ob4+tset} 1 {ten+ob4+tset+tw} 1 {ten+ob4+tset+tw+0.5n} 0
+ {ten+ob5-1n} 0 {ten+ob5} 0 {ten+ob5+0.5n} 1 {ten+ob5+tset} 1 {ten+ob5+tset+tw} 1 {ten+ob5+tset+tw+0.5n} 0)
VG GN 0 PWL(0 0.5 {ten+ob2-100n} 0.5 {ten+ob2-99n} 0.5 {ten+ob3-100n} 0.5 {ten+ob3-99n} 0.9 {ten+ob4-100n} 0.9 {ten+ob4-99n} 1 {ten+ob5-100n} 1 {ten+ob5-99n} 1)
BIN IN 0 V = v(env)*0.01*sin(2*pi*{fin}*time)
BOUT OUT 0 V = v(gn)*v(in)
VIP IP 0 PWL(0 0 {ten+0.4u} 0 {ten+0.4u+1n} 2m)
.csparam ten={ten} fin={fin} tset={tset} tw={tw} tstop={tstop}
.csparam ob1={ob1} ob2={ob2} ob3={ob3} ob4={ob4} ob5={ob5}
.control
save v(in) v(out) v(ip)
compose tn_off values $&ob1 $&ob2 $&ob3 $&ob4 $&ob5
let tn_tb = ten + tn_off
tran 1n $&tstop 0 1n
let tn_ten = ten
let tn_fin = fin
let tn_w0 = tn_tb + tset
let tn_w1 = tn_tb + tset + tw
let tn_vin = v(in)
let tn_vout = v(out)
let tn_idd = 0*time + 5m
let tn_isink = 0*time + 1m
let tn_ipair = v(ip)
let tn_vg = 0*time + 0.6
source $ROOT/benches/turnmeas.ctl
.endc
.end
