* sky130_fd_sc_hd__inv_2 at %{corner} from the %{source} netlist: pull-down current with A high and Y held
%{models}
.include %{netlist}
.temp %{temp}
.option reltol=%{reltol}

vpwr vpwr 0 %{vdd}
vgnd vgnd 0 0
va a 0 %{vdd}
vy y 0 %{vdd}
xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_2

.control
set num_threads=1
dc vy %{mid} %{vdd} %{spacing}
let middle = -i(vy)[0]
let between = -i(vy)[1]
let top = -i(vy)[2]
echo "@pull %{source} middle=$&middle between=$&between top=$&top"
.endc
.end
