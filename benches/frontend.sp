* frontend switch on-resistance probe
.param vddd=1.8
xs a b en enb vdd 0 tg
va a 0 dc 0.9
vb b 0 dc 0.89
ve en 0 dc {vdd}
vf enb 0 dc 0
.control
dc va 0.6 1.2 0.1
let r = 0.01/(-i(vb))
print r
let rmax = maximum(r)
let rmin = minimum(r)
let sp = rmax - rmin
echo "ron_spread_ohm = $&sp"
.endc
.end
