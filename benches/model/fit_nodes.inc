* the blocks' differential nodes in the current AC plot
let vin = v(inp) - v(inn)
let p = v(xdut.vinp) - v(xdut.vinn)
let v1 = v(xdut.xcore.v1p) - v(xdut.xcore.v1n)
let v2 = v(xdut.xcore.v2p) - v(xdut.xcore.v2n)
let v3 = v(outp) - v(outn)
