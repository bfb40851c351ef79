* ============================================================================
* hailux_channel.spice  Hailux column readout channel, top level
* ============================================================================

.subckt hailux_channel VDDA VSSA IREF EN COL VREFC VCM OUT RSTPH AMP CAL AZ LATCH COMP D0 D1 D2 D3 D4 DH

Xbias   VDDA VSSA IREF EN IB_COL IB_OTA1 IB_OTA2 IB_DAC IB_CMP    bias_gen
Xload   COL IB_COL EN VSSA                                       column_load
Xstage  VDDA VSSA COL VREFC VCM OUT RSTPH AMP CAL EN IB_OTA1 IB_OTA2 IB_DAC D0 D1 D2 D3 D4 DH gain_stage
Xcmp    VDDA VSSA OUT VCM IB_CMP EN AZ LATCH COMP                comparator

.ends hailux_channel
