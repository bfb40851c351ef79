* ============================================================================
* hailux_ctrl_cosim.inc  Controller model for column testbenches
* ============================================================================
* The controller runs as Verilator code inside d_cosim. Each output leaves
* through a bridge with 3 ns edges and 1 kOhm, which stands for the output
* resistance of a standard-cell driver on the logic supply (dvdd).

.subckt hailux_ctrl_bench CLK RST_N EN COMP BIAS_EN RSTPH AMP CAL AZ LATCH
+ D0 D1 D2 D3 D4 HALF READY TRIM_LIMIT

* ----------------------------------------------------------------------------
* Input thresholds at half the logic supply
* ----------------------------------------------------------------------------
ainputs [COMP EN RST_N CLK] [comp_d en_d rst_n_d clk_d] logic_in
.model logic_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}
+ rise_delay=1n fall_delay=1n

* ----------------------------------------------------------------------------
* Verilated controller
* ----------------------------------------------------------------------------
* The first node of each list is the MSB of the wrapper's vector.
acore [comp_d en_d rst_n_d clk_d]
+ [bias_d rstph_d amp_d cal_d az_d latch_d d4_d d3_d d2_d d1_d d0_d half_d ready_d limit_d]
+ controller
.model controller d_cosim simulation="$ROOT/build/cosim/hailux_ctrl.so"

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------
aoutputs [bias_d rstph_d amp_d cal_d az_d latch_d d4_d d3_d d2_d d1_d d0_d half_d ready_d limit_d]
+ [bias_o rstph_o amp_o cal_o az_o latch_o d4_o d3_o d2_o d1_o d0_o half_o ready_o limit_o]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={dvdd} out_undef=0
+ t_rise=3n t_fall=3n

rbias  bias_o  BIAS_EN    1k
rrstph rstph_o RSTPH      1k
ramp   amp_o   AMP        1k
rcal   cal_o   CAL        1k
raz    az_o    AZ         1k
rlatch latch_o LATCH      1k
rd4    d4_o    D4         1k
rd3    d3_o    D3         1k
rd2    d2_o    D2         1k
rd1    d1_o    D1         1k
rd0    d0_o    D0         1k
rhalf  half_o  HALF       1k
rready ready_o READY      1k
rlimit limit_o TRIM_LIMIT 1k

.ends hailux_ctrl_bench
