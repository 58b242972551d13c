* %{cell} arc %{arc} at %{corner}: delay, slew and supply charge over the whole grid
%{models}
.include %{netlist}
.temp %{temp}
.option reltol=%{reltol}

vpwr vpwr 0 %{vdd}
vgnd vgnd 0 0
vin %{related} 0 pulse(0 %{vdd} 1n 1n 1n 1n 1)
%{side}
xdut %{pins} %{cell}
cload %{output} 0 1f

.control
set num_threads=1
%{points}
.endc
.end
