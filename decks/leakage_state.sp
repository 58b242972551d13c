%{levels}
option gmin=%{gmin}
op
let supply = i(vpwr)
echo "@op %{index} current=$&supply"
destroy all
option gmin=%{gmin_check}
op
let supply = i(vpwr)
echo "@check %{index} current=$&supply"
destroy all
