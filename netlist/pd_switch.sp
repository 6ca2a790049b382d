* derelax power-down switches

.subckt pd_switch ENA ENAB VDDA VSS PB PC NM PM IREF CGDRAIN GQ GP NT

* lift the PMOS gate lines
XPB PB ENA VDDA VDDA sg13_hv_pmos w=1u l=1u
XPC PC ENA VDDA VDDA sg13_hv_pmos w=1u l=1u
XPM PM ENA VDDA VDDA sg13_hv_pmos w=1u l=1u

* ground the NMOS gate line
XNM NM ENAB VSS VSS sg13_hv_nmos w=1u l=1u

* ground the cascode gate lines
* Their PMOS sources are off in power-down, so the clamps carry leakage only.
XGQ GQ ENAB VSS VSS sg13_hv_nmos w=1u l=1u      ; the size of the NM clamp, ample for leakage
XGP GP ENAB VSS VSS sg13_hv_nmos w=1u l=1u      ; the same

* ground the tail line
* Left to drain through its own diode, NT kept the tails sinking for microseconds after GP had
* cut the cascodes, which pulled the collectors CR, C13A and C18B into saturation from VREFH.
XNTC NT ENAB VSS VSS sg13_hv_nmos w=4u l=0.5u   ; takes NT below threshold within 2 ns, ahead of GP; off, it leaks pA against the tails' uA

* break the reference path
* Place the cut above the common-gate device, where its drain has about 1 V to spare, so the pin keeps its headroom.
* Use an NMOS here because a PMOS with its well at VDDA loses its gate drive to body effect at 3.0 V.
XCUT PC ENA CGDRAIN VSS sg13_hv_nmos w=2u l=1u       ; long to cut leakage at 3.6 V

* hold IREF at ground
XCLAMP IREF ENAB VSS VSS sg13_hv_nmos w=4u l=0.5u     ; takes the 10 uA sink within a few mV

.ends pd_switch
