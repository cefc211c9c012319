* evaluate_rmerge4_threshold.spice: stand-in rf_rmerge4_1 whose Y crosses 50% of VDD
* when the weighted sum of N E W S M reaches level*VDD, and whose x is VDD less that sum
.subckt rf_rmerge4_1 N E W S M U PCHB EVALB VGND VNB VPB VPWR Y params: level=0.8 wn=1 wm=1
Bx x VGND V = max(v(VPWR) - ({wn}*v(N) + v(E) + v(W) + v(S) + {wm}*v(M)), 0)
By Y VGND V = v(VPWR)*0.5*(1 + tanh(({wn}*v(N) + v(E) + v(W) + v(S) + {wm}*v(M) - {level}*v(VPWR))/50m))
.ends rf_rmerge4_1
