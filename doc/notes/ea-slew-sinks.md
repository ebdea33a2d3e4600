# EA slew fell with sinks smaller than the tail

In the first EA the folding sinks carried 3.75 uA against a 5 uA tail. When the input steps, the side that takes the whole tail lifts the tail node and turns the other device back on, so the output drive is twice the sink current less the tail current, and the EA slewed at only 2.3 uA.

Each sink now carries the whole tail current (6.9 uA), so the output drives the same current both ways (ldo_ea_tran and ldo_ea_dc block benches).
