* %{title}
.option %{options}

%{elements}

.control
set num_threads=1
tran %{step} %{stop} 0 %{step}
%{measures}
.endc
.end
