* Lumped inductor, Q = 10 at 2.44 GHz

.subckt ind_q10 A B L=1n
L1 A mid {L}
* series loss sets Q = 10 at 2.44 GHz; it is a noisy resistor on purpose
R1 mid B {2*3.14159265*2.44e9*L/10}
.ends ind_q10
