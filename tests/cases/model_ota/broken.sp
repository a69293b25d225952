Deck with an unknown cell
v1 1 0 dc 1
r1 1 0 1k
x1 1 0 nosuch
.control
op
echo "out_diff_mv = 0.25"
.endc
.end
