* %{cell} chain nodes at %{corner} on an input %{edge} of %{slew} s into %{load} F
%{models}
.include %{netlist}
.temp %{temp}
.option %{options}

vpwr vpwr 0 %{vdd}
vgnd vgnd 0 0
vin %{related} 0 %{wave}
xdut %{pins} %{cell}
cload %{output} 0 %{load}

.control
set num_threads=1
tran %{step} %{stop} 0 %{step}
wrdata %{data} %{vectors}
meas tran settled find v(%{output}) at=%{settled}
.endc
.end
