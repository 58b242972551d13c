* %{cell} at %{corner}: supply current in each static input state, at a small gmin and at a tenfold smaller one
%{models}
.include %{netlist}
.temp %{temp}
.option reltol=%{reltol} abstol=1e-18 gmin=%{gmin}

vpwr vpwr 0 %{vdd}
vgnd vgnd 0 0
%{sources}
xdut %{pins} %{cell}

.control
set num_threads=1
%{states}
.endc
.end
