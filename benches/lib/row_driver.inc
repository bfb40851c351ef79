* ============================================================================
* row_driver.inc  Pixel row reset timed from BIAS_EN
* ============================================================================

* The sensor's row driver starts the flushed reset 0.35 us after BIAS_EN
* rises. RST is high for 1.3 us, and VRST is low for its first 0.3 us. The
* pulse ends 0.15 us before the controller's start window closes, and BIAS_EN
* falling ends it at once. Outputs swing to the pixel supply with 5 ns edges.

.subckt row_driver BIAS_EN RST DRN

* ----------------------------------------------------------------------------
* Delays from BIAS_EN
* ----------------------------------------------------------------------------
abias  [BIAS_EN] [bias_d] row_in
.model row_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}

aopen  bias_d open_d  reset_open
aflush bias_d flush_d flush_end
aclose bias_d close_d reset_close
.model reset_open  d_buffer rise_delay=0.35u fall_delay=1n
.model flush_end   d_buffer rise_delay=0.65u fall_delay=1n
.model reset_close d_buffer rise_delay=1.65u fall_delay=1n

* ----------------------------------------------------------------------------
* RST and the reset drain
* ----------------------------------------------------------------------------
arst   [open_d ~close_d] rst_d row_and
adrn   [open_d ~flush_d] drn_d row_nand
.model row_and  d_and  rise_delay=1n fall_delay=1n
.model row_nand d_nand rise_delay=1n fall_delay=1n

arow   [rst_d drn_d] [RST DRN] row_out
.model row_out dac_bridge out_low=0 out_high={vdd} out_undef=0
+ t_rise=5n t_fall=5n

.ends row_driver
