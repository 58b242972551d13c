alter vin dc = %{bias}
op
echo "@level %{index} volts=$&v(%{pin})"
ac lin 1 %{frequency} %{frequency}
let capacitance = -imag(i(vin)) / (2 * pi * %{frequency})
echo "@bias %{index} capacitance=$&capacitance"
destroy all
