// Soft-start sequencer of eldstep_ldo.
`timescale 1ns / 1ps
module ldo_seq (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       test,
    input  logic       strobe,
    output logic [1:0] seg,      // G3, G2
    output logic [1:0] tap,      // T1, T0
    output logic       hold,     // EA reference held low
    output logic       ref_sel,  // EA reference from VREF
    output logic       park,     // pass gate parked
    output logic       bleed,    // VOUT bleeder on
    output logic       ready
);

    // RESET RELEASE
    // EN or bias_ok low clears every flop at once, with or without a clock. The release
    // passes two flops, so that no flop leaves reset mid-edge.
    logic arm_n;
    logic [1:0] release_sync;
    logic rst_n;

    assign arm_n = en & bias_ok;

    always_ff @(posedge clk or negedge arm_n)
        if (!arm_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};

    assign rst_n = release_sync[1];

    // TEST AND STROBE SYNCHRONISERS
    logic [1:0] test_sync;
    logic [2:0] strobe_sync;
    logic strobe_edge;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            test_sync   <= 2'b00;
            strobe_sync <= 3'b000;
        end else begin
            test_sync   <= {test_sync[0], test};
            strobe_sync <= {strobe_sync[1:0], strobe};
        end

    assign strobe_edge = strobe_sync[1] & ~strobe_sync[2];

    // PRESCALER
    logic [3:0] prescale;
    logic tick;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) prescale <= 4'd0;
        else        prescale <= prescale + 4'd1;

    assign tick = (prescale == 4'd15);

    // STATES
    typedef enum logic [1:0] {SD = 2'd0, SS = 2'd1, NM = 2'd2} state_t;
    state_t state;
    logic [3:0] gray;
    logic step;
    logic last_code;
    logic [3:0] gray_next;

    // The strobe replaces the tick for the codes only. The SD wait is always counted on
    // CLK, so that the park lasts as long in test mode.
    assign step = test_sync[1] ? strobe_edge : tick;
    assign last_code = (gray == 4'b1000);

    // GRAY COUNT
    logic [3:0] count;
    logic [3:0] count_next;

    assign count = {gray[3], gray[3] ^ gray[2], gray[3] ^ gray[2] ^ gray[1],
                    gray[3] ^ gray[2] ^ gray[1] ^ gray[0]};
    assign count_next = count + 4'd1;
    assign gray_next = count_next ^ (count_next >> 1);

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state   <= SD;
            gray    <= 4'b0000;
            seg     <= 2'b00;
            tap     <= 2'b00;
            hold    <= 1'b1;
            ref_sel <= 1'b0;
            park    <= 1'b0;
            bleed   <= 1'b0;
            ready   <= 1'b0;
        end else begin
            case (state)
                SD: begin
                    // EA on code 0 while parked
                    hold <= 1'b0;
                    park <= 1'b1;
                    if (tick) begin
                        state <= SS;
                        park  <= 1'b0;
                        bleed <= 1'b1;
                    end
                end
                SS: if (step) begin
                    if (last_code) begin
                        state   <= NM;
                        ref_sel <= 1'b1;
                        ready   <= 1'b1;
                    end else begin
                        gray <= gray_next;
                        seg  <= gray_next[3:2];
                        tap  <= {gray_next[1] ^ gray_next[3] ^ gray_next[2], gray_next[0]};
                        // bleeder off from code 8
                        if (gray_next == 4'b1100) bleed <= 1'b0;
                    end
                end
                default: ;
            endcase
        end

endmodule
