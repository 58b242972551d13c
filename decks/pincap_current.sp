* %{cell} pin %{pin} at %{corner}: time for a constant current to swing the pin, each edge
%{models}
.include %{netlist}
.temp %{temp}
.option reltol=%{reltol}

vpwr vpwr 0 %{vdd}
vgnd vgnd 0 0

* ngspice sets no breakpoint at the delay of a current pulse, so a voltage pulse steers the currents.
* Each swing is timed from the middle of that pulse's edge, where its charge equals an ideal step's.
vstep step 0 pulse(0 1 %{t_start} %{edge} %{edge} 1 2)
grise 0 rise_in step 0 %{rise_current}
rrise rise_in vgnd %{hold}
gfall fall_in 0 step 0 %{fall_current}
rfall fall_in vpwr %{hold}

xrise %{rise_pins} %{cell}
crise rise_out 0 %{load}
xfall %{fall_pins} %{cell}
cfall fall_out 0 %{load}

.control
set num_threads=1
tran %{max_step} %{stop} 0 %{max_step}
meas tran start_rise find v(rise_in) at=%{t_before}
meas tran start_fall find v(fall_in) at=%{t_before}
meas tran time_rise trig v(step) val=0.5 rise=1 targ v(rise_in) val=%{vdd} rise=1
meas tran time_fall trig v(step) val=0.5 rise=1 targ v(fall_in) val=0 fall=1
echo "@swing rise_current=%{rise_current} rise_time=$&time_rise rise_start=$&start_rise fall_current=%{fall_current} fall_time=$&time_fall fall_start=$&start_fall"
.endc
.end
