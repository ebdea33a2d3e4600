# EA slew fell with sinks smaller than the tail

In the first EA the folding sinks carried 3.75 uA against a 5 uA tail. When the input steps, the side that takes the whole tail lifts the tail node and turns the other device back on, so the output drive is twice the sink current less the tail current, and the EA slewed at only 2.3 uA.

Each sink is now sized for the whole tail current (6.9 uA), and the output drives 5.5 uA falling and 5.8 uA rising, 0.37 to 0.38 V/us into 15 pF (ldo_ea_tran block bench, tt).
