* %{cell} output and Miller capacitance at %{corner}
%{models}
.include %{netlist}
.temp %{temp}

vpwr vpwr 0 %{vdd}
vgnd vgnd 0 0

* Output driven and control held, for the output's whole capacitance
%{held_total}
vcontrol_total %{control}_total 0 dc 0 ac 0
voutput_total %{output}_total 0 dc 0 ac 1
xtotal %{pins_total} %{subcircuit}

* Control driven and output held, for the Miller capacitance from control to output
%{held_miller}
vcontrol_miller %{control}_miller 0 dc 0 ac 1
voutput_miller %{output}_miller 0 dc 0 ac 0
xmiller %{pins_miller} %{subcircuit}

.control
set num_threads=1
%{points}
.endc
.end
