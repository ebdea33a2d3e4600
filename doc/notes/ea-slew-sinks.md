# EA slew fell with sinks smaller than the tail

In the first EA the folding sinks carried 3.75 uA against a 5 uA tail. When the input steps, the side that takes the whole tail lifts the tail node and turns the other device back on, so the output drive is twice the sink current less the tail current. The EA slewed with only about half of its tail current.

Each folding sink now carries the whole tail current (10 uA at the nominal bias current), so the output drives the full tail current both ways. The ldo_ea_tran block bench measures the slew in both directions (slew_fall_v_per_us, slew_rise_v_per_us).
