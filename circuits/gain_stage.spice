* ============================================================================
* gain_stage.spice  Switched-capacitor gain-of-4 stage with trim
* ============================================================================

.subckt gain_stage VDDA VSSA COL VREFC VCM OUT RSTPH AMP CAL EN IB1 IB2 IBU D0 D1 D2 D3 D4 DH

Xota  VDDA VSSA VCM X OUT IB1 IB2 EN TRIMA TRIMB       ota
Xdac  VDDA VSSA IBU EN D0 D1 D2 D3 D4 DH TRIMA TRIMB   trim_dac
Xsc   VDDA VSSA COL VREFC X OUT RSTPH AMP CAL          sc_network

.ends gain_stage
