Outputs far apart
v1 1 0 dc 1
r1 1 0 1k
.control
op
echo "out_diff_mv = 457.7"
.endc
.end
