* array: 1024 comparators of a column enable at once on the bias block's vref

.option gmin=1e-15
.include bench/common/array_column.inc
.save v(vref) v(d_lone) v(vpix)

.control
* dark neighbours, the lone pixel 20 mV above vref
alter vothers dc = 0.4
op
let lone = v(vref) + 0.02
alter vlone dc = lone
tran 2n 3.05u
meas tran idle_dark find v(vref) at=1.99u
meas tran strobe_dark find v(vref) at=3u
meas tran d_dark find v(d_lone) at=3u
meas tran vdd_v find v(vpix) at=1u
set kick_dark = "$&strobe_dark"
set idle_dark = "$&idle_dark"
set d_dark = "$&d_dark"
set half = "$&vdd_v"

* bright neighbours, the lone pixel 20 mV below vref
alter vothers dc = 1.4
op
let lone = v(vref) - 0.02
alter vlone dc = lone
tran 2n 3.05u
meas tran idle_bright find v(vref) at=1.99u
meas tran strobe_bright find v(vref) at=3u
meas tran d_bright find v(d_lone) at=3u

let kick_dark_mv = 1e3*($kick_dark - $idle_dark)
let kick_bright_mv = 1e3*(strobe_bright - idle_bright)
let vref_kick_mv = abs(kick_dark_mv)
if abs(kick_bright_mv) > vref_kick_mv
  let vref_kick_mv = abs(kick_bright_mv)
end
let decision_ok = ($d_dark gt $half/2) and (d_bright lt $half/2)
let vref_idle_v = $idle_dark
echo "vref_idle_v = $&vref_idle_v"
echo "kick_dark_mv = $&kick_dark_mv"
echo "kick_bright_mv = $&kick_bright_mv"
echo "vref_kick_mv = $&vref_kick_mv"
echo "decision_ok = $&decision_ok"
.endc

.end
