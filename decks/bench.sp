* %{title}
%{models}
%{includes}
.temp %{temp}
.option %{options}

vpwr vpwr 0 %{vdd}
vgnd vgnd 0 0

%{circuit}

.control
set num_threads=1
tran %{step} %{stop} 0 %{step}
%{measures}
.endc
.end
