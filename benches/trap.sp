Korwa 2f0 trap at quad: impedance of the interstage's trap alone
.include $ROOT/circuits/networks.sp

* QUAD DRIVEN, OTHER BRANCHES HELD AT ITS AC VOLTAGE
* ngspice takes every node named gnd as ground, a subcircuit's pin included, so the trap's current
* cannot be read in series with it.
* vcc and b6 follow quad in AC and vb_buf sits at AC ground, so the choke, the series MIM and the
* vb_buf bypass carry no current from vquad, and vquad's current is the trap's alone.
vquad quad 0 dc {vdd} ac 1
vvcc vcc 0 dc {vdd} ac 1
vb6 b6 0 dc 0 ac 1
vvb_buf vb_buf 0 dc 0 ac 0
xis vcc quad b6 vb_buf 0 interstage

.control
set num_threads=1

* 2F0 BAND EDGES AND CENTRE
ac lin 3 38e9 40.5e9
let z = mag(1/i(vquad))
let n = 0
foreach ghz 38 39p25 40p5
  let value = z[n]
  echo "trap_ohm = $&value"
  echo "trap_ohm_$ghz = $&value"
  let n = n + 1
end

* RESONANCE
ac lin 2001 30e9 50e9
let z = mag(1/i(vquad))
let at_min = z le vecmin(z)
let trap_ghz = vecmax(at_min*real(frequency))/1e9
echo "trap_ghz = $&trap_ghz"

* LOAD ON QUAD AT 4F0
ac lin 3 76e9 81e9
let z = mag(1/i(vquad))
let n = 0
foreach ghz 76 78p5 81
  let value = z[n]
  echo "trap_4f0_ohm = $&value"
  echo "trap_4f0_ohm_$ghz = $&value"
  let n = n + 1
end
.endc
.end
