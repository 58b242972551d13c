* second review case 1: RC line of %{count} segments, %{form}, behind a slow driver
vin in 0 pwl(0 0 1n 0 %{edge_end} %{vdd})
rdriver in near %{driver_ohms}
%{segments}
creceiver far 0 %{receiver}

.control
set num_threads=1
tran %{step} %{stop}
meas tran t_in when v(in)=%{half} rise=1
meas tran t_near when v(near)=%{half} rise=1
meas tran t_far when v(far)=%{half} rise=1
echo "@wire %{form} %{count} t_in=$&t_in t_near=$&t_near t_far=$&t_far"
.endc
.end
