Tauquad front-end headroom

* Quiet supply
vsupply vdd_pad 0 {vdd}

* Hold code 0
.param code_change=1

.include $ROOT/tb/blocks/frontend.inc
.include $ROOT/tb/blocks/frontend_state.inc

.control
set num_threads=1

* Save each source's drain voltage and saturation voltage
save @n.xdut.xbias.xmsink_pmos.nsg13_lv_nmos[vds] @n.xdut.xbias.xmsink_pmos.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmsink_cascode.nsg13_lv_nmos[vds] @n.xdut.xbias.xmsink_cascode.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmlevel_sink.nsg13_lv_nmos[vds] @n.xdut.xbias.xmlevel_sink.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmreference_main.nsg13_lv_pmos[vds] @n.xdut.xbias.xmreference_main.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmreference_cascode.nsg13_lv_pmos[vds] @n.xdut.xbias.xmreference_cascode.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmdivider.nsg13_lv_pmos[vds] @n.xdut.xbias.xmdivider.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmdivider_cascode.nsg13_lv_pmos[vds] @n.xdut.xbias.xmdivider_cascode.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmintegrator_i.nsg13_lv_pmos[vds] @n.xdut.xbias.xmintegrator_i.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmintegrator_i_cascode.nsg13_lv_pmos[vds] @n.xdut.xbias.xmintegrator_i_cascode.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmconverter.nsg13_lv_pmos[vds] @n.xdut.xbias.xmconverter.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmconverter_cascode.nsg13_lv_pmos[vds] @n.xdut.xbias.xmconverter_cascode.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmreplica_feed.nsg13_lv_pmos[vds] @n.xdut.xbias.xmreplica_feed.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmunit_feed.nsg13_lv_pmos[vds] @n.xdut.xbias.xmunit_feed.nsg13_lv_pmos[vdss]
save @n.xdut.xdivider.xmaster.xmtail.nsg13_lv_nmos[vds] @n.xdut.xdivider.xmaster.xmtail.nsg13_lv_nmos[vdss]
save @n.xdut.xintegrator_i.xcore.xmunit.nsg13_lv_nmos[vds] @n.xdut.xintegrator_i.xcore.xmunit.nsg13_lv_nmos[vdss]
save @n.xdut.xintegrator_i.xcore.xmsource3_0.nsg13_lv_nmos[vds] @n.xdut.xintegrator_i.xcore.xmsource3_0.nsg13_lv_nmos[vdss]
save @n.xdut.xintegrator_i.xcore.xmcascode.nsg13_lv_nmos[vds] @n.xdut.xintegrator_i.xcore.xmcascode.nsg13_lv_nmos[vdss]
save @n.xdut.xintegrator_i.xcore.xmcmfb_unit.nsg13_lv_nmos[vds] @n.xdut.xintegrator_i.xcore.xmcmfb_unit.nsg13_lv_nmos[vdss]
save @n.xdut.xintegrator_i.xcore.xmcmfb_source3_0.nsg13_lv_nmos[vds] @n.xdut.xintegrator_i.xcore.xmcmfb_source3_0.nsg13_lv_nmos[vdss]
save @n.xdut.xintegrator_i.xcore.xmcmfb_cascode.nsg13_lv_nmos[vds] @n.xdut.xintegrator_i.xcore.xmcmfb_cascode.nsg13_lv_nmos[vdss]
save @n.xdut.xintegrator_i.xcore.xmload_p.nsg13_lv_pmos[vds] @n.xdut.xintegrator_i.xcore.xmload_p.nsg13_lv_pmos[vdss]
save @n.xdut.xintegrator_i.xcore.xmload_n.nsg13_lv_pmos[vds] @n.xdut.xintegrator_i.xcore.xmload_n.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmintegrator_i.nsg13_lv_pmos[ids] @n.xdut.xbias.xmdivider.nsg13_lv_pmos[ids]
save @n.xdut.xbias.xmconverter.nsg13_lv_pmos[ids] v(xdut.ib_integrator_i) v(xdut.ib_divider) v(xdut.ib_converter)
save @n.xdut.xintegrator_i.xcore.xmswitch_p.nsg13_lv_nmos[ids] @n.xdut.xintegrator_i.xcore.xmswitch_n.nsg13_lv_nmos[ids]
echo "bias_headroom: transient from the set state, 8 ns"
tran 2p 8n 0 5p

* Print each source's lowest margin over the last two clock periods
* Take the margins from a transient, because at the operating point the divider rests balanced and
* both integrator switches sit at the mid level, which never occurs in operation.
let bias_sink_pmos = abs(@n.xdut.xbias.xmsink_pmos.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmsink_pmos.nsg13_lv_nmos[vdss])
meas tran bias_sink_pmos_margin_v min bias_sink_pmos from=6n to=8n
let bias_sink_cascode = abs(@n.xdut.xbias.xmsink_cascode.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmsink_cascode.nsg13_lv_nmos[vdss])
meas tran bias_sink_cascode_margin_v min bias_sink_cascode from=6n to=8n
let bias_level_sink = abs(@n.xdut.xbias.xmlevel_sink.nsg13_lv_nmos[vds]) - abs(@n.xdut.xbias.xmlevel_sink.nsg13_lv_nmos[vdss])
meas tran bias_level_sink_margin_v min bias_level_sink from=6n to=8n
let bias_reference_main = abs(@n.xdut.xbias.xmreference_main.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmreference_main.nsg13_lv_pmos[vdss])
meas tran bias_reference_main_margin_v min bias_reference_main from=6n to=8n
let bias_reference_cascode = abs(@n.xdut.xbias.xmreference_cascode.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmreference_cascode.nsg13_lv_pmos[vdss])
meas tran bias_reference_cascode_margin_v min bias_reference_cascode from=6n to=8n
let bias_divider = abs(@n.xdut.xbias.xmdivider.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmdivider.nsg13_lv_pmos[vdss])
meas tran bias_divider_margin_v min bias_divider from=6n to=8n
let bias_divider_cascode = abs(@n.xdut.xbias.xmdivider_cascode.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmdivider_cascode.nsg13_lv_pmos[vdss])
meas tran bias_divider_cascode_margin_v min bias_divider_cascode from=6n to=8n
let bias_integrator = abs(@n.xdut.xbias.xmintegrator_i.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmintegrator_i.nsg13_lv_pmos[vdss])
meas tran bias_integrator_margin_v min bias_integrator from=6n to=8n
let bias_integrator_cascode = abs(@n.xdut.xbias.xmintegrator_i_cascode.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmintegrator_i_cascode.nsg13_lv_pmos[vdss])
meas tran bias_integrator_cascode_margin_v min bias_integrator_cascode from=6n to=8n
let bias_converter = abs(@n.xdut.xbias.xmconverter.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmconverter.nsg13_lv_pmos[vdss])
meas tran bias_converter_margin_v min bias_converter from=6n to=8n
let bias_converter_cascode = abs(@n.xdut.xbias.xmconverter_cascode.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmconverter_cascode.nsg13_lv_pmos[vdss])
meas tran bias_converter_cascode_margin_v min bias_converter_cascode from=6n to=8n
let bias_replica_feed = abs(@n.xdut.xbias.xmreplica_feed.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmreplica_feed.nsg13_lv_pmos[vdss])
meas tran bias_replica_feed_margin_v min bias_replica_feed from=6n to=8n
let bias_unit_feed = abs(@n.xdut.xbias.xmunit_feed.nsg13_lv_pmos[vds]) - abs(@n.xdut.xbias.xmunit_feed.nsg13_lv_pmos[vdss])
meas tran bias_unit_feed_margin_v min bias_unit_feed from=6n to=8n
let divider_tail = abs(@n.xdut.xdivider.xmaster.xmtail.nsg13_lv_nmos[vds]) - abs(@n.xdut.xdivider.xmaster.xmtail.nsg13_lv_nmos[vdss])
meas tran divider_tail_margin_v min divider_tail from=6n to=8n
let integrator_unit = abs(@n.xdut.xintegrator_i.xcore.xmunit.nsg13_lv_nmos[vds]) - abs(@n.xdut.xintegrator_i.xcore.xmunit.nsg13_lv_nmos[vdss])
meas tran integrator_unit_margin_v min integrator_unit from=6n to=8n
let integrator_source3 = abs(@n.xdut.xintegrator_i.xcore.xmsource3_0.nsg13_lv_nmos[vds]) - abs(@n.xdut.xintegrator_i.xcore.xmsource3_0.nsg13_lv_nmos[vdss])
meas tran integrator_source3_margin_v min integrator_source3 from=6n to=8n
let integrator_cascode = abs(@n.xdut.xintegrator_i.xcore.xmcascode.nsg13_lv_nmos[vds]) - abs(@n.xdut.xintegrator_i.xcore.xmcascode.nsg13_lv_nmos[vdss])
meas tran integrator_cascode_margin_v min integrator_cascode from=6n to=8n
let integrator_cmfb_unit = abs(@n.xdut.xintegrator_i.xcore.xmcmfb_unit.nsg13_lv_nmos[vds]) - abs(@n.xdut.xintegrator_i.xcore.xmcmfb_unit.nsg13_lv_nmos[vdss])
meas tran integrator_cmfb_unit_margin_v min integrator_cmfb_unit from=6n to=8n
let integrator_cmfb_source3 = abs(@n.xdut.xintegrator_i.xcore.xmcmfb_source3_0.nsg13_lv_nmos[vds]) - abs(@n.xdut.xintegrator_i.xcore.xmcmfb_source3_0.nsg13_lv_nmos[vdss])
meas tran integrator_cmfb_source3_margin_v min integrator_cmfb_source3 from=6n to=8n
let integrator_cmfb_cascode = abs(@n.xdut.xintegrator_i.xcore.xmcmfb_cascode.nsg13_lv_nmos[vds]) - abs(@n.xdut.xintegrator_i.xcore.xmcmfb_cascode.nsg13_lv_nmos[vdss])
meas tran integrator_cmfb_cascode_margin_v min integrator_cmfb_cascode from=6n to=8n
let integrator_load_p = abs(@n.xdut.xintegrator_i.xcore.xmload_p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xintegrator_i.xcore.xmload_p.nsg13_lv_pmos[vdss])
meas tran integrator_load_p_margin_v min integrator_load_p from=6n to=8n
let integrator_load_n = abs(@n.xdut.xintegrator_i.xcore.xmload_n.nsg13_lv_pmos[vds]) - abs(@n.xdut.xintegrator_i.xcore.xmload_n.nsg13_lv_pmos[vdss])
meas tran integrator_load_n_margin_v min integrator_load_n from=6n to=8n

* Print the block currents and pin levels
let integrator_current = 1e6*abs(@n.xdut.xbias.xmintegrator_i.nsg13_lv_pmos[ids])
let divider_current = 1e6*abs(@n.xdut.xbias.xmdivider.nsg13_lv_pmos[ids])
let converter_current = 1e6*abs(@n.xdut.xbias.xmconverter.nsg13_lv_pmos[ids])
let tail_current = 1e6*(@n.xdut.xintegrator_i.xcore.xmswitch_p.nsg13_lv_nmos[ids] + @n.xdut.xintegrator_i.xcore.xmswitch_n.nsg13_lv_nmos[ids])
meas tran integrator_ib_ua avg integrator_current from=6n to=8n
meas tran integrator_tail_ua avg tail_current from=6n to=8n
meas tran divider_ib_ua avg divider_current from=6n to=8n
meas tran converter_ib_ua avg converter_current from=6n to=8n
meas tran integrator_pin_v avg v(xdut.ib_integrator_i) from=6n to=8n
meas tran divider_pin_v avg v(xdut.ib_divider) from=6n to=8n
meas tran converter_pin_v avg v(xdut.ib_converter) from=6n to=8n
echo "bias_headroom: done"
.endc
.end
