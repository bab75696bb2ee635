# The layout fault in KLayout's LVS

Run by hand, not by CI: a copy of the project (git archive of the commit) with `tests/faults/cn_cross_wire.patch` applied, then `make netlist layout` and `make lvs-klayout` in it. The deck must fail. Its output:

```
  Net $9 is not matching any net from reference netlist
  Net GP is not matching any net from reference netlist
  Net DN is not matching any net from reference netlist
  drawn device not matched: C$262 DN \$9 sky130_fd_pr__model__cap_mim C=3.90728e-14 A=19.5364 P=17.68
  drawn device not matched: C$263 DN GP sky130_fd_pr__model__cap_mim C=3.90728e-14 A=19.5364 P=17.68
  netlist devices not matched: 1
lvs-klayout: FAIL, deck exit status 1, no match (build/lvs/lna_core_klayout.log, .lvsdb)
```

On the clean layout the same target prints `lvs-klayout: PASS` (`make test`).
