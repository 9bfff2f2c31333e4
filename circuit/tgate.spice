* Transmission gate, NMOS on G and PMOS on GB, both at minimum length

.subckt tgate A B G GB VDD VSS wn=1u wp=2u ng=1

* Diffusion areas and perimeters follow the kit's finger layout (sg13_lv_nmos in
* sg13g2_moslv_mod.lib), end strips 0.34u and shared strips 0.38u long. With an
* even finger count, B gets only the shared inner strips, so the node whose
* capacitance matters goes on B.
.param odd = {ng - 2*floor(ng/2)}
.param dend = 0.34u
.param dmid = 0.38u
.param fn = {max(wn/ng, 0.15u)}
.param fp = {max(wp/ng, 0.15u)}

.param asn = {odd*fn*(dend + (ng-1)/2*dmid) + (1-odd)*fn*(2*dend + (ng-2)/2*dmid)}
.param adn = {odd*fn*(dend + (ng-1)/2*dmid) + (1-odd)*fn*dmid/2*ng}
.param psn = {odd*2*(fn*((ng-1)/2 + 1) + dend + (ng-1)/2*dmid) + (1-odd)*2*(fn*(2 + (ng-2)/2) + 2*dend + (ng-2)/2*dmid)}
.param pdn = {odd*2*(fn*((ng-1)/2 + 1) + dend + (ng-1)/2*dmid) + (1-odd)*(fn + dmid)*ng}

.param asp = {odd*fp*(dend + (ng-1)/2*dmid) + (1-odd)*fp*(2*dend + (ng-2)/2*dmid)}
.param adp = {odd*fp*(dend + (ng-1)/2*dmid) + (1-odd)*fp*dmid/2*ng}
.param psp = {odd*2*(fp*((ng-1)/2 + 1) + dend + (ng-1)/2*dmid) + (1-odd)*2*(fp*(2 + (ng-2)/2) + 2*dend + (ng-2)/2*dmid)}
.param pdp = {odd*2*(fp*((ng-1)/2 + 1) + dend + (ng-1)/2*dmid) + (1-odd)*(fp + dmid)*ng}

* widths come from each instance, ng keeps fingers at 5u or less
XMN B G A VSS sg13_lv_nmos w={wn} l=0.13u ng={ng} as={asn} ad={adn} ps={psn} pd={pdn}
* equal to the NMOS, which gave the lowest peak Ron per width at 0.6 V
XMP B GB A VDD sg13_lv_pmos w={wp} l=0.13u ng={ng} as={asp} ad={adp} ps={psp} pd={pdp}

.ends tgate
