* ======================================================================
* element.spice  bench element: 2 pF CMUT and 0.5 pF interconnect
* ======================================================================
Cwire  OUT 0 0.5p
Celem  OUT 0 2p
