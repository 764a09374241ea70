* Worst of the loops gathered over modes and bridge inputs: the variables pm_list and gm_list
* hold one margin for each loop, in any order. Gives pm_worst (degrees) and gm_worst (dB).
* An empty list, lists of unequal length or an entry that is not a number ends ngspice with an
* error, since compose drops a bad list without a word and a failed let keeps an old vector.
unlet pm_worst gm_worst pm_candidates gm_candidates
let picked = 0
compose pm_candidates values $pm_list
compose gm_candidates values $gm_list
if length(pm_candidates) gt 0
  if length(gm_candidates) eq length(pm_candidates)
    let pm_worst = vecmin(pm_candidates)
    let gm_worst = vecmin(gm_candidates)
    let picked = 1
  end
end
if picked eq 0
  echo Error: loop_worst.inc: pm_list and gm_list must hold one number for each loop
  quit 1
end
