* racorr threshold sweep of one-fin {{nmos}} and {{pmos}} at |Vds| = {{vds}} V
.include {{model_file}}
.temp {{temperature}}

VDN DN 0 {{vds}}
VGN GN 0 0
VDP DP 0 -{{vds}}
VGP GP 0 0
NN DN GN 0 0 {{nmos}} L={{length}} nfin=1
NP DP GP 0 0 {{pmos}} L={{length}} nfin=1

.control
set noaskquit
dc VGN 0 {{vds}} 1m
let idn = -i(VDN)
meas dc m_vtn when idn={{current}}
wrdata sweep_n.txt idn
destroy all
dc VGP 0 -{{vds}} -1m
let vgp = -v(gp)
let idp = i(VDP)
meas dc m_vtp when idp={{current}}
wrdata sweep_p.txt vgp idp
quit
.endc
.end
