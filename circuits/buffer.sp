* Phase buffer

* Junctions use the single-finger rule: as = ad = w*0.29u, ps = pd = 2*(w + 0.29u).

.subckt buffer INP INN OUT VDD VSS

* tail bias
XMB bias bias VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u                ; long channel for mirror accuracy
XRB bias VSS VSS rppd w=0.5u l=40u b=0                                                              ; about 20 uA of bias current

* path A, in phase with INP
XMTA taila bias VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u              ; four times the bias, wide for headroom at high VREG
XM1A diodea INP taila taila sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u         ; two gates a ring node keep its load near 6 fF
XM2A stagea INN taila taila sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u         ; matches XM1A
XM3A diodea diodea VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u      ; wide, keeps the pair saturated at 0 V input
XM4A stagea diodea VSS VSS sg13_lv_nmos w=1.62u l=0.13u as=0.4698p ad=0.4698p ps=3.82u pd=3.82u   ; 8% over XM3A, stagea rests low
XCWA stagea VSS cparasitic c=1f                                                                     ; short local wire

* path B, inputs swapped
* Path B shares the output driver with path A. Its fast edge lands where path A has its slow
* mirror edge, so the two halves average to a 50% duty cycle over VREG and corners.
XMTB tailb bias VDD VDD sg13_lv_pmos w=4u l=0.5u as=1.16p ad=1.16p ps=8.58u pd=8.58u              ; matches XMTA
XM1B diodeb INN tailb tailb sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u         ; matches XM1A
XM2B stageb INP tailb tailb sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u         ; matches XM1A
XM3B diodeb diodeb VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u      ; matches XM3A
XM4B stageb diodeb VSS VSS sg13_lv_nmos w=1.38u l=0.13u as=0.4002p ad=0.4002p ps=3.34u pd=3.34u   ; 8% under XM3B, stageb rests high
XCWB stageb VSS cparasitic c=1f                                                                     ; short local wire

* first inverters
XN1A mida stagea VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u        ; small load on stagea
XP1A mida stagea VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u        ; trip between the two resting stage levels
XN1B invb stageb VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u        ; matches XN1A
XP1B invb stageb VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u        ; matches XP1A
XN3B midb invb VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u          ; extra inversion for path B
XP3B midb invb VDD VDD sg13_lv_pmos w=0.9u l=0.13u as=0.261p ad=0.261p ps=2.38u pd=2.38u          ; equal rise and fall on midb

* shared output driver
XN2A OUT mida VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u           ; half of the pull-down
XP2A OUT mida VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u           ; P/N ratio centres the duty cycle
XN2B OUT midb VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u           ; matches XN2A
XP2B OUT midb VDD VDD sg13_lv_pmos w=1.6u l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u           ; matches XP2A

.ends buffer
