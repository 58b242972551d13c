* sky130_fd_sc_hd__inv_2 A to Y at %{corner} from the %{source} netlist: one slew and load, both output edges
%{models}
.include %{netlist}
.temp %{temp}
.option reltol=%{reltol}

vpwr vpwr 0 %{vdd}
vgnd vgnd 0 0
vin a 0 pwl(0 0 %{t_rise} 0 %{rise_end} %{vdd} %{t_fall} %{vdd} %{fall_end} 0)
xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_2
cload y 0 %{load}

.control
set num_threads=1
tran %{max_step} %{stop} 0 %{max_step}
meas tran cell_fall trig v(a) val=%{mid} rise=1 targ v(y) val=%{mid} fall=1
meas tran cell_rise trig v(a) val=%{mid} fall=1 targ v(y) val=%{mid} rise=1
meas tran low find v(y) at=%{t_fall}
meas tran high find v(y) at=%{stop}
echo "@point %{source} cell_rise=$&cell_rise cell_fall=$&cell_fall low=$&low high=$&high"
.endc
.end
