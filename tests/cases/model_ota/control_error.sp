Deck whose control section fails
v1 1 0 dc 1
r1 1 0 1k
.control
op
let x = v(nowhere)
echo "out_diff_mv = 0.25"
.endc
.end
