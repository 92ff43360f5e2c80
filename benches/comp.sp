lichen-cyclic comparators: trip point of each threshold in the stage's loading and clocking

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefpsrc vrefpsrc 0 1.2
vrefnsrc vrefnsrc 0 0.6
vcmsrc vcmsrc 0 0.9
rrefp vrefpsrc vrefp 50
rrefn vrefnsrc vrefn 50
rcm vcmsrc vcm 50
xref vrefp vrefn vcm thp thn vcmi vdly vdda 0 refnet

* The clock falls at 20 ns, so the latch clock fires once, on a static input held since the
* operating point.
vclk clks 0 pulse({vddd} 0 20n 1n 1n 1u 2u)
rclk clks clk 50
xclk clk vdly p1 p2 p3 p4 p1e p2e p3e p4e lat lat2 vdda vddd 0 clockgen

* input from the previous stage, whose closed-loop output resistance is about 2 kohm at the
* latch edge, onto the bus with the stage's capacitors tracking it
.param vdiff=0
vinp inps 0 {0.9 + vdiff/2}
vinn inns 0 {0.9 - vdiff/2}
rinp inps busp 2k
rinn inns busn 2k
cwbusp busp 0 40f
cwbusn busn 0 40f
xsc busp busn vcmi vcmi vcm vcm vrefp vrefn vcm vcmi
+ vddd 0 vddd 0 vddd vddd 0 0 vddd 0 vddd
+ 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd vddd vdda 0 pcea_sc

* the two comparators, each output loaded by the gates of the switch logic it drives
xcomph busp busn thp thn lat dh hb vdda 0 comp
xcompl busp busn thn thp lat dl lb vdda 0 comp
xloadh dh hb vddd 0 comp_load
xloadl dl lb vddd 0 comp_load

.subckt comp_load q qb vddd vss
xn1 nc1 q vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp1 nc1 q vddd vddd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.3 as=1.3 pd=9.58 ps=9.58
xn2 nc2 qb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xp2 nc2 qb vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends comp_load

.control
set num_threads=1
save dh dl vddd thp thn

* bisection of the differential input for each threshold, one latch event a trial; the first two
* trials check that the search range brackets the trip point
* The range is the whole input span of a stage, so a threshold far off still gives a figure, to
* 1.2 mV after nine halvings.
let missing = 0
foreach side 1 2
  set output = dh
  let below = 0
  let above = 0.6
  if $side = 2
    set output = dl
    let below = -0.6
    let above = 0
  end
  let trial = 0
  while trial < 11
    let middle = (below + above)/2
    if trial = 0
      let middle = below
    end
    if trial = 1
      let middle = above
    end
    alterparam vdiff = $&middle
    reset
    tran 0.02n 30n 0 0.1n
    let last = length(v(vddd)) - 1
    let set = v($output)[last] gt 0.5*v(vddd)[last]
    if trial = 0
      if set
        echo "error: $output is set at the bottom of its search range"
        let missing = missing + 1
      end
    end
    if trial = 1
      if set = 0
        echo "error: $output is clear at the top of its search range"
        let missing = missing + 1
      end
    end
    if trial > 1
      if set
        let above = middle
      else
        let below = middle
      end
    end
    let trial = trial + 1
  end
  let trip = 1e3*(below + above)/2
  set trip$side = $&trip
end

let threshold = 1e3*(v(thp)[0] - v(thn)[0])
echo "note: thp - thn is $&threshold mV"
let high = $trip1
let low = $trip2
let err = abs(high - 150)
if abs(low + 150) > err
  let err = abs(low + 150)
end
if missing = 0
  echo "trip_high_mv = $&high"
  echo "trip_low_mv = $&low"
  echo "err_mv = $&err"
end
.endc
.end
