* Loop filter, third order

.subckt loop_filter VIN VCTRL VSS

* Place the zero at 0.5 MHz
XR1 VIN zero_node VSS rppd w=2u l=97.234u b=0 $ 12.6 kOhm at the typical corner, 2u wide for matching
XC1a zero_node VSS cap_cmim w=64.5u l=64.5u $ four 6.25 pF plates make C1 = 25 pF, each under the 8 pF cell limit
XC1b zero_node VSS cap_cmim w=64.5u l=64.5u $ second quarter of C1
XC1c zero_node VSS cap_cmim w=64.5u l=64.5u $ third quarter of C1
XC1d zero_node VSS cap_cmim w=64.5u l=64.5u $ fourth quarter of C1

* Set the second pole near 23 MHz
* The pump adds 0.15 pF at VIN (switch drains and replica inputs), so C2 is cut to
* 0.15 pF to keep the shunt total at 0.55 pF.
XC2 VIN VSS cap_cmim w=9.95u l=9.95u $ 0.15 pF, with C3, ring input and pump output the shunt is 0.55 pF

* Add the third pole
* C3 assumes 0.15 pF at the ring's VCTRL input. If that input changes, resize C3
* to keep C3 + ring input at 0.25 pF, which holds the pole at 64 MHz.
XR3 VIN VCTRL VSS rppd w=2u l=77.114u b=0 $ 10.0 kOhm with 0.25 pF puts the pole at 64 MHz
XC3 VCTRL VSS cap_cmim w=8.11u l=8.11u $ 0.10 pF, plus the assumed 0.15 pF ring input

.ends loop_filter
