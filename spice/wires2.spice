* wire load of every local net doubled, in place of a drawn layout
.param cnet={2*cwire*cscale}
