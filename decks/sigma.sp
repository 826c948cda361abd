* racorr sigma reference: {{fins}}-fin {{nmos}} and {{pmos}} at |Vgs| = |Vds| = {{vdd}} V
.include {{model_file}}
.temp {{temperature}}

VDN DN 0 {{vdd}}
VGN GN 0 {{vdd}}
VTN GN GNI 0
NN DN GNI 0 0 {{nmos}} L={{length}} nfin={{fins}}

VDP DP 0 -{{vdd}}
VGP GP 0 -{{vdd}}
VTP GPI GP 0
NP DP GPI 0 0 {{pmos}} L={{length}} nfin={{fins}}

.control
set noaskquit
dc VTN 0 {{vdd}} 0.1m
let idn = -i(VDN)
let lostn = 1 - idn / idn[0]
meas dc m_shift_n when lostn={{loss}}
wrdata sigma_n.txt lostn
destroy all
dc VTP 0 {{vdd}} 0.1m
let idp = i(VDP)
let lostp = 1 - idp / idp[0]
meas dc m_shift_p when lostp={{loss}}
wrdata sigma_p.txt lostp
quit
.endc
.end
