* wire load of every local net: one estimate, spread with the other capacitors
.param cnet={cwire*cscale}
