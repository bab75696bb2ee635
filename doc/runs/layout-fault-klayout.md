# The layout fault in KLayout's LVS

Run by hand, not by CI: a copy of the project (git archive of the commit) with `tests/faults/cn_cross_wire.patch` applied, then `make netlist layout` and `make lvs-klayout` in it. The deck must fail. Its output:

```
  Net $9 is not matching any net from reference netlist
  Net $12 is not matching any net from reference netlist
  Net GN is not matching any net from reference netlist
  Net GP is not matching any net from reference netlist
  drawn device not matched: C$236 DP \$12 sky130_fd_pr__model__cap_mim C=8.0645e-14 A=40.3225 P=25.4
  drawn device not matched: C$233 SP GP sky130_fd_pr__model__cap_mim C=2e-13 A=100 P=40
  drawn device not matched: M$29 SP GP DP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=312 AS=53.22 AD=53.22
  netlist devices not matched: 3
lvs-klayout: FAIL, deck exit status 1, no match (build/lvs/lna_core_klayout.log, .lvsdb)
```

On the clean layout the same target prints `lvs-klayout: PASS` (`make test`).
