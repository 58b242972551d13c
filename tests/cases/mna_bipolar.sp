* pull-down of a bipolar driver on a wire
vin in 0 pwl(0 0 100p 1.8)
rbase in base 10k
q1 far base 0 qpull
rwire near far 250
cwire far 0 20f
rpull vdd near 2k
vdd vdd 0 pwl(0 1.8 1n 1.8)
.model qpull npn
.end
