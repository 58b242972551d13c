destroy all
alter @vin[pulse] = [ 0 %{vdd} %{t_rise} %{ramp} %{ramp} %{width} 1 ]
alter @cload[capacitance] = %{load}
tran %{max_step} %{stop} 0 %{max_step}
meas tran delay_%{first} trig v(%{related}) val=%{mid} rise=1 targ v(%{output}) val=%{mid} %{first}=1
meas tran slew_%{first} trig v(%{output}) val=%{first_from} %{first}=1 targ v(%{output}) val=%{first_to} %{first}=1
meas tran level_%{first} find v(%{output}) at=%{t_fall}
meas tran charge_%{first} integ i(vpwr) from=%{t_rise} to=%{t_fall}
meas tran delay_%{second} trig v(%{related}) val=%{mid} fall=1 targ v(%{output}) val=%{mid} %{second}=1
meas tran slew_%{second} trig v(%{output}) val=%{second_from} %{second}=1 targ v(%{output}) val=%{second_to} %{second}=1
meas tran level_%{second} find v(%{output}) at=%{end}
meas tran charge_%{second} integ i(vpwr) from=%{t_fall} to=%{end}
echo "@point %{index} delay_rise=$&delay_rise slew_rise=$&slew_rise level_rise=$&level_rise charge_rise=$&charge_rise delay_fall=$&delay_fall slew_fall=$&slew_fall level_fall=$&level_fall charge_fall=$&charge_fall"
