// Reset test of ldo_seq: every output must be known with EN low and no clock, and with EN high from power-up.
`timescale 1ns / 1ps
module ldo_seq_reset_tb;

    // Each copy starts from power-up with every flop unknown.
    logic clk_stopped, clk_running;
    logic en_low, en_high, bias_ok_low, bias_ok_late;
    logic [8:0] idle_outputs, powered_outputs;
    integer unknowns;
    integer wrong;

    ldo_seq idle (
        .clk(clk_stopped), .en(en_low), .bias_ok(bias_ok_low), .test(1'b0), .strobe(1'b0),
        .seg(idle_outputs[8:7]), .tap(idle_outputs[6:5]), .hold(idle_outputs[4]),
        .ref_sel(idle_outputs[3]), .park(idle_outputs[2]), .bleed(idle_outputs[1]),
        .ready(idle_outputs[0])
    );

    ldo_seq powered (
        .clk(clk_running), .en(en_high), .bias_ok(bias_ok_late), .test(1'b0), .strobe(1'b0),
        .seg(powered_outputs[8:7]), .tap(powered_outputs[6:5]), .hold(powered_outputs[4]),
        .ref_sel(powered_outputs[3]), .park(powered_outputs[2]), .bleed(powered_outputs[1]),
        .ready(powered_outputs[0])
    );

    // CHECKS
    task automatic check_held(input string label, input logic [8:0] outputs);
        integer bit_index;
        integer found;
        found = 0;
        for (bit_index = 0; bit_index < 9; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) found++;
        unknowns += found;
        // SD held: hold high, everything else low
        if (outputs !== 9'b00_00_1_0_0_0_0) begin
            wrong++;
            $display("%s: outputs %b, expected 000010000", label, outputs);
        end else
            $display("%s: SD held, every output known", label);
    endtask

    initial begin
        clk_stopped = 1'b0;
        clk_running = 1'b0;
        forever #39.0625 clk_running = ~clk_running;
    end

    initial begin
        unknowns = 0;
        wrong = 0;
        en_low = 1'b0;
        bias_ok_low = 1'b0;
        en_high = 1'b1;
        bias_ok_late = 1'b0;

        // POWER-UP
        #1;
        check_held("EN low, no clock, at power-up", idle_outputs);
        check_held("EN high, bias_ok low, at power-up", powered_outputs);
        #2000;
        check_held("EN low, no clock, after 2 us", idle_outputs);
        check_held("EN high, bias_ok low, clock running, after 2 us", powered_outputs);

        // BIAS UP, THEN EN DROPS DURING SS
        bias_ok_late = 1'b1;
        #10000;
        if (powered_outputs[1] !== 1'b1) begin
            wrong++;
            $display("SS not reached 10 us after bias_ok");
        end
        en_high = 1'b0;
        #1;
        check_held("EN dropped during SS", powered_outputs);

        $display("reset_unknowns = %0d", unknowns);
        $display("reset_wrong = %0d", wrong);
        $finish;
    end

endmodule
