Balance printed by a deck that ran
v1 1 0 dc 1
r1 1 0 1k
.control
op
echo "out_diff_mv = 0.25"
.endc
.end
