* %{cell} pin %{pin} at %{corner}: charge into the pin over each input ramp
%{models}
.include %{netlist}
.temp %{temp}
.option reltol=%{reltol}

vpwr vpwr 0 %{vdd}
vgnd vgnd 0 0
vin %{pin} 0 pulse(0 %{vdd} %{t_rise} %{ramp} %{ramp} %{width} 1)
xdut %{pins} %{cell}
cload %{output} 0 %{load}

.control
set num_threads=1
tran %{max_step} %{stop} 0 %{max_step}
meas tran charge_rise integ i(vin) from=%{t_rise} to=%{rise_end}
meas tran charge_fall integ i(vin) from=%{t_fall} to=%{fall_end}
meas tran level_high find v(%{pin}) at=%{rise_end}
meas tran level_low find v(%{pin}) at=%{fall_end}
echo "@ramp rise=$&charge_rise fall=$&charge_fall high=$&level_high low=$&level_low"
.endc
.end
