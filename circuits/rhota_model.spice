* RHOTA Verilog-A model cell

.subckt rhota_model VIN VSS VOUT VREF

* Take every value from the corner's card
* The card is a set of .param lines, each named rhota_ and the model parameter, written by
* model/characterise.py. A deck without one fails on the first undefined name.
.model rhota_card rhota
+ trim={rhota_trim} ratio_0={rhota_ratio_0} ratio_1={rhota_ratio_1} ratio_2={rhota_ratio_2}
+ ratio_3={rhota_ratio_3} ratio_4={rhota_ratio_4} ratio_5={rhota_ratio_5} ratio_6={rhota_ratio_6}
+ ratio_7={rhota_ratio_7} ratio_8={rhota_ratio_8} ratio_9={rhota_ratio_9} ratio_10={rhota_ratio_10}
+ ratio_11={rhota_ratio_11} ratio_12={rhota_ratio_12} ratio_13={rhota_ratio_13} ratio_14={rhota_ratio_14}
+ ratio_15={rhota_ratio_15} ratio_16={rhota_ratio_16} ratio_17={rhota_ratio_17} ratio_18={rhota_ratio_18}
+ ratio_19={rhota_ratio_19} ratio_20={rhota_ratio_20} ratio_21={rhota_ratio_21} ratio_22={rhota_ratio_22}
+ ratio_23={rhota_ratio_23} ratio_24={rhota_ratio_24} ratio_25={rhota_ratio_25} ratio_26={rhota_ratio_26}
+ ratio_27={rhota_ratio_27} ratio_28={rhota_ratio_28} ratio_29={rhota_ratio_29} ratio_30={rhota_ratio_30}
+ ratio_31={rhota_ratio_31} upper_leg={rhota_upper_leg} bleed={rhota_bleed} vsupply={rhota_vsupply}
+ vsd_char={rhota_vsd_char} c_gate_vout={rhota_c_gate_vout} c_gate_vss={rhota_c_gate_vss} c_out_vin={rhota_c_out_vin}
+ c_out_vss={rhota_c_out_vss} drive_0={rhota_drive_0} drive_1={rhota_drive_1} drive_2={rhota_drive_2}
+ drive_3={rhota_drive_3} offset_0={rhota_offset_0} offset_1={rhota_offset_1} offset_2={rhota_offset_2}
+ offset_3={rhota_offset_3} slope_0={rhota_slope_0} slope_1={rhota_slope_1} slope_2={rhota_slope_2}
+ slope_3={rhota_slope_3} gm_amp_0={rhota_gm_amp_0} gm_amp_1={rhota_gm_amp_1} gm_amp_2={rhota_gm_amp_2}
+ gm_amp_3={rhota_gm_amp_3} supply_0={rhota_supply_0} supply_1={rhota_supply_1} supply_2={rhota_supply_2}
+ supply_3={rhota_supply_3} iq_0={rhota_iq_0} iq_1={rhota_iq_1} iq_2={rhota_iq_2}
+ iq_3={rhota_iq_3} current_0={rhota_current_0} current_1={rhota_current_1} current_2={rhota_current_2}
+ current_3={rhota_current_3} gm_pass_0={rhota_gm_pass_0} gm_pass_1={rhota_gm_pass_1} gm_pass_2={rhota_gm_pass_2}
+ gm_pass_3={rhota_gm_pass_3} gds_pass_0={rhota_gds_pass_0} gds_pass_1={rhota_gds_pass_1} gds_pass_2={rhota_gds_pass_2}
+ gds_pass_3={rhota_gds_pass_3} c_gate_vin_0={rhota_c_gate_vin_0} c_gate_vin_1={rhota_c_gate_vin_1} c_gate_vin_2={rhota_c_gate_vin_2}
+ c_gate_vin_3={rhota_c_gate_vin_3}

* Regulator
nregulator VIN VSS VOUT VREF rhota_card

.ends rhota_model
