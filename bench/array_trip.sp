* array_trip: trip of the lone comparator inside the loaded column, dark and bright neighbours

.option gmin=1e-15
.include bench/common/array_column.inc
.save v(vref) v(d_lone) v(vpix)

.control
* the smallest overdrive from idle vref that decides 1 at the strobe, 1 mV steps
set trip_dark = 100
set trip_bright = 100
foreach others 0.4 1.4
  set trip = 100
  foreach offset -0.008 -0.007 -0.006 -0.005 -0.004 -0.003 -0.002 -0.001 0 0.001 0.002 0.003 0.004 0.005 0.006 0.007 0.008 0.009 0.01 0.011 0.012
    alter vothers dc = $others
    op
    let lone = v(vref) + $offset
    alter vlone dc = lone
    tran 2n 3.05u
    meas tran d_strobe find v(d_lone) at=3u
    meas tran vdd_v find v(vpix) at=1u
    if (d_strobe > vdd_v/2) and ($trip > 99)
      let found = 1e3*$offset
      set trip = "$&found"
    end
    destroy all
  end
  if $others < 1
    set trip_dark = $trip
  else
    set trip_bright = $trip
  end
end
echo "trip_dark_mv = $trip_dark"
echo "trip_bright_mv = $trip_bright"
.endc

.end
