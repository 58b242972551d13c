* segment impedance: 1 V AC at the near end, far end shorted to the return
%{segment}

vdrive a 0 dc 0 ac 1
xsegment a 0 segment

.control
set num_threads=1
foreach point %{frequencies}
  ac lin 1 $point $point
  * ngspice counts a source's current positive into its + node, so the segment draws minus i(vdrive)
  let z = v(a)/(-i(vdrive))
  let hz = real(frequency)
  let r = real(z)
  let x = imag(z)
  echo "@ac $point f=$&hz r=$&r x=$&x"
end
.endc
.end
