* line %{point}: %{sections} pi sections of a Foster ladder behind an ideal ramp
.option reltol=1e-5 trtol=1

vin in 0 pwl(0 0 %{start} 0 %{end} 1)
rsource in near %{source_ohms}
%{line}
cload far 0 %{load}

.control
set num_threads=1
tran %{max_step} %{stop} 0 %{max_step}
meas tran t50 when v(far)=0.5 rise=1
meas tran t20 when v(far)=0.2 rise=1
meas tran t80 when v(far)=0.8 rise=1
echo "@line %{point} t50=$&t50 t20=$&t20 t80=$&t80"
.endc
.end
