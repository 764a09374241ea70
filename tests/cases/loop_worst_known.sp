* Worst of typed-in loop margins
vdummy a 0 1
rdummy a 0 1k
.control
op
set pm_list = ( @PM@ )
set gm_list = ( @GM@ )
.include @MEASURE@/loop_worst.inc
print pm_worst gm_worst
.endc
.end
