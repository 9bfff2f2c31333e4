* bench-driven phases, frozen at their hold levels after the transient
* The track phases start high, so the transient's operating point has every
* capacitor plate on a switch and none floating.
vphi1 phi1 0 pulse({vdd} 0 {(khold-1)*tmaster} 100p 100p {(nper-khold+1)*tmaster-100p} {tsample})
vphi1b phi1_b 0 pulse(0 {vdd} {(khold-1)*tmaster} 100p 100p {(nper-khold+1)*tmaster-100p} {tsample})
vphi1e phi1e 0 pulse({vdd} 0 {(khold-2)*tmaster} 100p 100p {(nper-khold+2)*tmaster-100p} {tsample})
vphi1eb phi1e_b 0 pulse(0 {vdd} {(khold-2)*tmaster} 100p 100p {(nper-khold+2)*tmaster-100p} {tsample})
vphi2 phi2 0 pulse(0 {vdd} {khold*tmaster} 100p 100p {(nper-khold-1)*tmaster-100p} {tsample})
vphi2b phi2_b 0 pulse({vdd} 0 {khold*tmaster} 100p 100p {(nper-khold-1)*tmaster-100p} {tsample})
vhold hold 0 pulse(0 {vdd} {khold*tmaster} 100p 100p {(nper-khold-2)*tmaster-100p} {tsample})
