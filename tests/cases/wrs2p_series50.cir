Generator of wrs2p_series50.s2p, a series 50 ohm two-port
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
R1 p1 p2 50
.control
set num_threads=1
sp lin 34 0.1G 10G
let Rbase = 50
wrs2p wrs2p_series50.s2p
.endc
.end
