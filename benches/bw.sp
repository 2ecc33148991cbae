* ccii bw: follower bandwidth of one conveyor with conveyor 1's loads
.param vdd=1.8 acy=1 acvdd=0
.include conveyor.spice

.control
save v(x) v(y)
ac dec 40 10k 200meg
let h = mag(v(x) / v(y))
meas ac h_low find h at=100k
let h_norm = h / h_low
meas ac f3db when h_norm=0.70711 fall=1
let follower_mhz = f3db / 1e6
print follower_mhz
.endc
.end
