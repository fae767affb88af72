* Sequencer RTL in Icarus through d_cosim, with kit output buffers on VDDD

.subckt sequencer VDDD VSSD CLK RST_N PD HOLD AZ SH TRK PRE PDANA VALID

* Input bridges
* Every bridge and d_cosim gets an explicit 10 ps delay in place of the XSPICE default of 1 ns.
abridge_in [%vd(CLK VSSD) %vd(RST_N VSSD) %vd(PD VSSD) %vd(HOLD VSSD)]
+ [clk_d rst_n_d pd_d hold_d] sequencer_in
.model sequencer_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* RTL
* The library comes from make rtl: the RTL through Verilator (ngspice's vlnggen), which
* evaluates the sequencer at each input edge and keeps no time of its own. Icarus through
* its shim ran ahead to every time point that ngspice tried, and when ngspice rejected a
* step at a clock edge and went back 5 to 8 ps, the shim reported an error.
* PRE and PDANA leave d_cosim inverted, so the operating point, which sees every
* d_cosim output low, finds the channel powered down.
acosim [clk_d rst_n_d pd_d hold_d] [az_d sh_d trk_d pre_n_d pdana_n_d valid_d] sequencer_rtl
.model sequencer_rtl d_cosim simulation="$ROOT/build/rtl/sequencer.so" delay=10p

* Output bridges
abridge_out [az_d sh_d trk_d valid_d]
+ [%vd(az_a VSSD) %vd(sh_a VSSD) %vd(trk_a VSSD) %vd(valid_a VSSD)] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p
abridge_inverted [pre_n_d pdana_n_d] [%vd(pre_a VSSD) %vd(pdana_a VSSD)] sequencer_inverted
.model sequencer_inverted dac_bridge out_low={vddd} out_high=0 out_undef={vddd/2} t_rise=100p t_fall=100p

* Output buffers
xbuffer_az az_a AZ VDDD VSSD sequencer_buffer
xbuffer_sh sh_a SH VDDD VSSD sequencer_buffer
xbuffer_trk trk_a TRK VDDD VSSD sequencer_buffer
xbuffer_pre pre_a PRE VDDD VSSD sequencer_buffer
xbuffer_pdana pdana_a PDANA VDDD VSSD sequencer_buffer
xbuffer_valid valid_a VALID VDDD VSSD sequencer_buffer

.ends sequencer

.subckt sequencer_buffer in out vdd vss
* minimum length, PMOS twice as wide for balanced edges
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* second stage drives the level shifter gates and their wire
xn2 out mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends sequencer_buffer
