*ng_script
let ibat = -i(vbattery)
let iload = i(vload)
let phi1 = v(xdut.phi1)
let phi2 = v(xdut.phi2)
let phi1s = v(xdut.phi1s)
let phi2s = v(xdut.phi2s)
let sw1 = v(xdut.sw1)
let n1 = v(xdut.xpump.n1)
let n2 = v(xdut.xpump.n2)
let n3 = v(xdut.xpump.n3)
let w1 = v(xdut.xpump.w1)
let w2 = v(xdut.xpump.w2)
let well1 = v(xdut.xpump.well1)
let well2 = v(xdut.xpump.well2)
let well3 = v(xdut.xpump.well3)
let well4 = v(xdut.xpump.well4)
let wellw1 = v(xdut.xpump.wellw1)
let wellw2 = v(xdut.xpump.wellw2)
let bwellw1 = v(xdut.xpump.bwellw1)
let bwellw2 = v(xdut.xpump.bwellw2)
let gate1 = v(xdut.xpump.gate1)
let gate2 = v(xdut.xpump.gate2)
let gate3 = v(xdut.xpump.gate3)
let gate4 = v(xdut.xpump.gate4)
let gatew1 = v(xdut.xpump.gatew1)
let gatew2 = v(xdut.xpump.gatew2)
let bias1 = v(xdut.xpump.bias1)
let mid1 = v(xdut.xpump.mid1)
let mid2 = v(xdut.xpump.mid2)
let mid3 = v(xdut.xpump.mid3)
let mid4 = v(xdut.xpump.mid4)
let probes = 1
