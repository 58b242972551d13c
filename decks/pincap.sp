* %{cell} pin %{pin} at %{corner}: charge over the swing, then AC capacitance across it
%{models}
.include %{netlist}
.temp %{temp}
.option reltol=%{reltol}

vpwr vpwr 0 %{vdd}
vgnd vgnd 0 0
vin %{pin} 0 dc 0 ac 1 pulse(0 %{vdd} %{t_rise} %{ramp} %{ramp} %{width} 1)
%{side}
xdut %{pins} %{cell}
cload %{output} 0 %{load}

.control
set num_threads=1
tran %{max_step} %{stop} 0 %{max_step}
meas tran charge_rise integ i(vin) from=0 to=%{t_fall}
meas tran charge_fall integ i(vin) from=%{t_fall} to=%{end}
meas tran level_high find v(%{pin}) at=%{t_fall}
echo "@charge rise=$&charge_rise fall=$&charge_fall high=$&level_high"
destroy all
%{bias_points}
.endc
.end
