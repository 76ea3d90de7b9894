* parallel resistance and capacitance of the differential input at 644 mhz
* The deck drives ifp and ifn from vifp and vifn in antiphase.
.control
ac lin 1 644meg 644meg
let y = -i(vifp)/(v(ifp)-v(ifn))
let r_ohm = 1/real(y)
let c_pf = imag(y)/(2*pi*644e6)*1e12
print r_ohm c_pf
.endc
