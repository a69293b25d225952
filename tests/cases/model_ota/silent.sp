Deck that prints no balance
v1 1 0 dc 1
r1 1 0 1k
.control
op
.endc
.end
