* Half-rate 2:1 retiming mux

.subckt mux2 ap an bp bn ckp ckn yp yn vcc vss vbn params: m_latch=1 m_sel=1

* retime a on the rising ck edge
* y carries a while ck is low and b while ck is high.
xa1 ap an ckn ckp a1p a1n a1fp a1fn vcc vss vbn cml_latch m={m_latch}
xa2 a1p a1n ckp ckn a2p a2n a2fp a2fn vcc vss vbn cml_latch m={m_latch}

* retime b half a period later
xb1 bp bn ckn ckp b1p b1n b1fp b1fn vcc vss vbn cml_latch m={m_latch}
xb2 b1p b1n ckp ckn b2p b2n b2fp b2fn vcc vss vbn cml_latch m={m_latch}
xb3 b2p b2n ckn ckp b3p b3n b3fp b3fn vcc vss vbn cml_latch m={m_latch}

* select each input while its last latch holds
xsel a2p a2n b3p b3n ckn ckp yp yn yfp yfn vcc vss vbn cml_sel m={m_sel}

* add estimated wire loads
ca1p a1p vss 10f
ca1n a1n vss 10f
ca2p a2p vss 10f
ca2n a2n vss 10f
cb1p b1p vss 10f
cb1n b1n vss 10f
cb2p b2p vss 10f
cb2n b2n vss 10f
cb3p b3p vss 10f
cb3n b3n vss 10f
cyp yp vss 20f
cyn yn vss 20f
.ends mux2
