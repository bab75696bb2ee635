*ng_script
* Two-part transient: a coarse step up to a switch time, the fine step after it
.control

* ---- inputs ----
foreach tw_v tp_step tp_stop tp_start tp_switch tp_ton
  let tw_len = 0
  let tw_len = length({$tw_v})
  let tw_ok = 0
  let tw_ok = (tw_len eq 1) and ({$tw_v} eq {$tw_v}) and (abs({$tw_v}) lt 1e200)
  if tw_ok = 0
    echo "Error: twopart: $tw_v is not a finite number"
    quit 1
  end
end
let tw_ok = 0
let tw_ok = (tp_step gt 0) and (tp_start ge 0) and (tp_switch gt tp_start) and (tp_ton gt tp_switch) and (tp_stop gt tp_ton)
if tw_ok = 0
  echo "Error: twopart: the times need 0 < tp_step, 0 <= tp_start < tp_switch < tp_ton < tp_stop"
  quit 1
end

* ---- coarse part ----
* With no tmax and nostepsizelimit set, the step may reach (tp_stop - tp_start)/50. The run stops at
* the first step past tp_switch, which must still lie before tp_ton.
set nostepsizelimit
stop when time > $&tp_switch
tran $&tp_step $&tp_stop $&tp_start
rusage time tranpoints
let tw_end = 0
let tw_end = time[length(time) - 1]
let tw_ok = 0
let tw_ok = (tw_end gt tp_switch) and (tw_end lt tp_ton)
if tw_ok = 0
  echo "Error: twopart: the coarse part ended at $&tw_end s, not between tp_switch and tp_ton"
  quit 1
end
unlet tw_end tw_ok tw_len

* ---- fine part ----
* resume takes the step limit anew: with nostepsizelimit unset, it is the transient's tstep
unset nostepsizelimit
delete all
resume
rusage time tranpoints
.endc
