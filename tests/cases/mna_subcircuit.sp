* wire behind a buffer cell
vin in 0 pwl(0 0 100p 1.8)
x1 in near buffer
rwire near far 250
cwire far 0 20f

.subckt buffer a y
rout a y 400
cout y 0 2f
.ends
.end
