.subckt pfd_model ref fb up upb dn dnb vdd vss params: tau=3p width=20m gap=0.1 treset=40p tedge=5p

* input phases, each master opens only after its slave has closed
Bref_high ref_high vss V = 0.5*(1 + tanh((v(ref,vss) - v(vdd,vss)/2)/{width}))
Bref_low ref_low vss V = 0.5*(1 - tanh((v(ref,vss) - v(vdd,vss)/2 + {gap})/{width}))
Bfb_high fb_high vss V = 0.5*(1 + tanh((v(fb,vss) - v(vdd,vss)/2)/{width}))
Bfb_low fb_low vss V = 0.5*(1 - tanh((v(fb,vss) - v(vdd,vss)/2 + {gap})/{width}))

* up flop, data tied high, cleared by reset
Bup_master vss up_master I = {1p/tau}*((1 - v(clear,vss))*v(ref_low,vss)*(1 - v(up_master,vss))
+ - v(clear,vss)*v(up_master,vss))
Cup_master up_master vss 1p
Rup_master up_master vss 1g
Bup_state vss up_state I = {1p/tau}*((1 - v(clear,vss))*v(ref_high,vss)*(v(up_master,vss) - v(up_state,vss))
+ - v(clear,vss)*v(up_state,vss))
Cup_state up_state vss 1p
Rup_state up_state vss 1g

* down flop
Bdn_master vss dn_master I = {1p/tau}*((1 - v(clear,vss))*v(fb_low,vss)*(1 - v(dn_master,vss))
+ - v(clear,vss)*v(dn_master,vss))
Cdn_master dn_master vss 1p
Rdn_master dn_master vss 1g
Bdn_state vss dn_state I = {1p/tau}*((1 - v(clear,vss))*v(fb_high,vss)*(v(dn_master,vss) - v(dn_state,vss))
+ - v(clear,vss)*v(dn_state,vss))
Cdn_state dn_state vss 1p
Rdn_state dn_state vss 1g

* reset path, a lag of treset/ln2 puts the clear treset after both are set
Bboth vss both I = {1p/treset*0.693}*(v(up_state,vss)*v(dn_state,vss) - v(both,vss))
Cboth both vss 1p
Rboth both vss 1g
Bclear clear vss V = 0.5*(1 + tanh((v(both,vss) - 0.5)/0.05))

* outputs with edges of a few tedge
Bup up_ideal vss V = v(vdd,vss)/2*(1 + tanh((v(up_state,vss) - 0.5)/0.1))
Rup up_ideal up 1k
Cup up vss {tedge/1k}
Bupb upb_ideal vss V = v(vdd,vss) - v(up_ideal,vss)
Rupb upb_ideal upb 1k
Cupb upb vss {tedge/1k}
Bdn dn_ideal vss V = v(vdd,vss)/2*(1 + tanh((v(dn_state,vss) - 0.5)/0.1))
Rdn dn_ideal dn 1k
Cdn dn vss {tedge/1k}
Bdnb dnb_ideal vss V = v(vdd,vss) - v(dn_ideal,vss)
Rdnb dnb_ideal dnb 1k
Cdnb dnb vss {tedge/1k}
.ends pfd_model
