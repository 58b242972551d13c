* %{cell} output current over %{control} and %{output} at %{corner}
%{models}
.include %{netlist}
.temp %{temp}

vpwr vpwr 0 %{vdd}
vgnd vgnd 0 0
%{held}
vcontrol %{control} 0 0
voutput %{output} 0 0
xdut %{pins} %{subcircuit}

.control
set num_threads=1
dc voutput %{low} %{high} %{step} vcontrol %{low} %{high} %{step}
wrdata %{data} i(voutput)
.endc
.end
