alter vcontrol_total dc = %{control}
alter vcontrol_miller dc = %{control}
alter voutput_total dc = %{output}
alter voutput_miller dc = %{output}
ac lin 1 %{frequency} %{frequency}
let total = -imag(i(voutput_total)) / (2 * pi * %{frequency})
let miller = imag(i(voutput_miller)) / (2 * pi * %{frequency})
echo "@cap %{index} total=$&total miller=$&miller"
destroy all
