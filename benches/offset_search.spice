* Comparator offset by bisection of the sense input against vref
* The including deck defines vsense (the sense source, nominally at vref_level), the latch clock with one falling
* edge at 0.5 us and the comparator output cmp, and passes vlogic and vref_level with .csparam. Each trial is a
* transient of its own from the operating point, so no decision remembers the one before it. Each ends 0.2 us
* after the falling edge, where the slowest decision (about 90 ns at ss, -40 C) has long settled.
* Prints offset_mv, the input (sense minus vref) at which the decision turns high, to within 0.0625 mV. A
* comparator that never turns inside plus or minus 64 mV prints offset_out_of_range instead.

.control
let low = -0.064
let high = 0.064
repeat 11
  let middle = (low + high) / 2
  let level = vref_level + middle
  alter vsense dc = level
  tran 1n 0.7u 0 0.25n
  let decision = v(cmp)[length(v(cmp)) - 1]
  if decision > vlogic / 2
    let high = middle
  else
    let low = middle
  end
  destroy
end
let offset_mv = 1000 * (low + high) / 2
if (high < 0.0639) & (low > -0.0639)
  print offset_mv
else
  echo "offset_out_of_range: the decision did not turn within 64 mV of vref"
end
.endc
