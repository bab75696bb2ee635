*ng_script
* Transient in parts: a coarse step, and the fine step over each tone burst
.control

* ---- inputs ----
foreach bw_v bs_step bs_stop
  let bw_len = 0
  let bw_len = length({$bw_v})
  let bw_ok = 0
  let bw_ok = (bw_len eq 1) and ({$bw_v} eq {$bw_v}) and (abs({$bw_v}) lt 1e200)
  if bw_ok = 0
    echo "Error: bursts: $bw_v is not a finite number"
    quit 1
  end
end
let bw_nb = 0
let bw_nb = length(bs_fine0)
let bw_len = 0
let bw_len = length(bs_fine1)
let bw_ok = 0
let bw_ok = (bw_nb ge 1) and (bw_len eq bw_nb)
if bw_ok = 0
  echo "Error: bursts: bs_fine0 and bs_fine1 are not two lists of the same length"
  quit 1
end
let bw_len = 0
let bw_len = length(bs_tone)
let bw_ok = 0
let bw_ok = bw_len eq bw_nb
if bw_ok = 0
  echo "Error: bursts: bs_tone does not give one tone start a burst"
  quit 1
end
let bw_ok = 0
let bw_ok = vecmax((bs_fine0 ne bs_fine0) or (bs_fine1 ne bs_fine1) or (bs_tone ne bs_tone)) eq 0
if bw_ok = 0
  echo "Error: bursts: a burst time is a NaN"
  quit 1
end
* each burst: fine start < tone < fine end, after the last one's end, and inside the run
let bw_ok = 0
let bw_ok = (bs_step gt 0) and (vecmin(bs_fine0) gt 0) and (vecmax(bs_fine1) lt bs_stop)
let bw_ok = bw_ok and (vecmin(bs_tone - bs_fine0) gt 0) and (vecmin(bs_fine1 - bs_tone) gt 0)
if bw_nb gt 1
  let bw_ok = bw_ok and (vecmin(bs_fine0[1,bw_nb-1] - bs_fine1[0,bw_nb-2]) gt 0)
end
if bw_ok = 0
  echo "Error: bursts: the bursts need 0 < fine start < tone < fine end < next fine start, ends before bs_stop"
  quit 1
end

* ---- coarse to the first burst ----
* With no tmax and nostepsizelimit set, the coarse step may reach bs_stop/50; each stop must land
* after a burst's fine start and before its tone (the deck puts a breakpoint at the fine start).
set nostepsizelimit
let bw_k = 0
let bw_at = bs_fine0[0]
stop when time > $&bw_at
tran $&bs_step $&bs_stop 0
rusage time tranpoints
while bw_k lt bw_nb
  let bw_end = time[length(time) - 1]
  let bw_ok = 0
  let bw_ok = (bw_end ge bs_fine0[bw_k]) and (bw_end lt bs_tone[bw_k])
  if bw_ok = 0
    echo "Error: bursts: the coarse part ended at $&bw_end s, not between a burst's fine start and its tone"
    quit 1
  end
  * fine over the burst
  delete all
  let bw_at = bs_fine1[bw_k]
  stop when time > $&bw_at
  unset nostepsizelimit
  resume
  * coarse to the next burst, or to the end
  delete all
  let bw_k = bw_k + 1
  if bw_k lt bw_nb
    let bw_at = bs_fine0[bw_k]
    stop when time > $&bw_at
  end
  set nostepsizelimit
  resume
end
rusage time tranpoints
unlet bw_end bw_ok bw_len bw_at
.endc
