differential amplifier with resistive feedback, four single-ended ports
* the attenuator's pi with a transconductance of -0.12 S in each half, so the
* half circuit has y21 = -7 / 50 ohm and is potentially unstable

v1 in_p 0 dc 0 ac 1 portnum 1 z0 50
v2 in_n 0 dc 0 ac 1 portnum 2 z0 50
v3 out_p 0 dc 0 ac 1 portnum 3 z0 50
v4 out_n 0 dc 0 ac 1 portnum 4 z0 50

rin in_p in_n 100
rsp in_p out_p 50
rsn in_n out_n 50
rout out_p out_n 50
gm out_n out_p in_p in_n 0.06

.control
set num_threads=1
sp dec 10 1g 30g
set wr_singlescale
set wr_vecnames
wrdata sp.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc

.end
