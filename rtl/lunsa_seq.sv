`timescale 1ns/1ps
// ============================================================================
// lunsa_seq.sv  Search sequencer on both edges of the clock
// ============================================================================

module lunsa_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [1:0] sdly,
    output logic       pre,
    output logic       slen,
    output logic       sclk,
    output logic       valid,
    output logic       key_request
);

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // Falling-edge flops are rising-edge flops on an inverted clock, because
    // the library has no falling-edge flop.
    logic clk_n;
    logic gclk;
    logic gclk_n;

    assign clk_n  = ~clk;
    assign gclk_n = ~gclk;

    // ------------------------------------------------------------------------
    // Reset release
    // ------------------------------------------------------------------------
    // Each edge group has its own synchroniser, so no reset path crosses
    // edges. Both groups leave reset while the clock gate still holds gclk
    // low, and the gate opens one period after the rising group's release.
    // The first edge either group sees is then a rising edge of gclk, and
    // both rings start on it whatever the phase of the release.
    logic rise_reset_meta;
    logic rise_reset_n;
    logic fall_reset_meta;
    logic fall_reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rise_reset_meta <= 1'b0;
            rise_reset_n    <= 1'b0;
        end else begin
            rise_reset_meta <= 1'b1;
            rise_reset_n    <= rise_reset_meta;
        end

    always_ff @(posedge clk_n or negedge rst_n)
        if (!rst_n) begin
            fall_reset_meta <= 1'b0;
            fall_reset_n    <= 1'b0;
        end else begin
            fall_reset_meta <= 1'b1;
            fall_reset_n    <= fall_reset_meta;
        end

    sg13g2_lgcp_1 clock_gate (
        .GCLK (gclk),
        .CLK  (clk),
        .GATE (rise_reset_n)
    );

    // ------------------------------------------------------------------------
    // Input synchronisers
    // ------------------------------------------------------------------------
    // en and sdly[1] are used by the rising group only and sdly[0] by the
    // falling group only, so the two groups never hold different copies of
    // one input. sdly[0] is taken half a period before a search and sdly[1]
    // at its first edge, and a change between the two gives that search the
    // evaluate time of the mixed setting, which is always a table entry.
    logic en_meta;
    logic en_sync;
    logic sdly1_meta;
    logic sdly1_short;
    logic sdly0_meta;
    logic sdly0_long;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            en_meta     <= 1'b0;
            en_sync     <= 1'b0;
            sdly1_meta  <= 1'b0;
            sdly1_short <= 1'b0;
        end else begin
            en_meta     <= en;
            en_sync     <= en_meta;
            sdly1_meta  <= sdly[1];
            sdly1_short <= !sdly1_meta;
        end

    always_ff @(posedge clk_n or negedge rst_n)
        if (!rst_n) begin
            sdly0_meta <= 1'b0;
            sdly0_long <= 1'b0;
        end else begin
            sdly0_meta <= sdly[0];
            sdly0_long <= sdly0_meta;
        end

    // ------------------------------------------------------------------------
    // Rising group
    // ------------------------------------------------------------------------
    // One-hot rings stand in for the 2-bit counters, so that every flop input
    // is one gate from a flop. A binary count with its decode and hold mux
    // missed setup at the slow corner.
    logic [3:0] rise_phase;     // period of the frame, one-hot
    logic [3:0] search_phase;   // period of a running search, one-hot
    logic       slen_rise;
    logic       sclk_rise;
    logic       valid_rise;
    logic       key_request_rise;
    logic       search_start;

    // en is sampled once per search, at the frame boundary
    assign search_start = rise_phase[3] && en_sync;

    always_ff @(posedge gclk or negedge rise_reset_n)
        if (!rise_reset_n) begin
            rise_phase       <= 4'b1000;
            search_phase     <= 4'b0000;
            slen_rise        <= 1'b0;
            sclk_rise        <= 1'b0;
            valid_rise       <= 1'b0;
            key_request_rise <= 1'b0;
        end else begin
            rise_phase   <= {rise_phase[2:0], rise_phase[3]};
            search_phase <= {search_phase[2:0], search_start};

            // 1.0 to 4.0 ns
            slen_rise <= search_phase[0] || search_phase[1] || search_phase[2];

            // 2.0 or 3.0 to 4.0 ns
            sclk_rise <= search_phase[2] || (search_phase[1] && sdly1_short);

            // first period after a decision
            valid_rise <= search_phase[3];

            // 2.0 to 4.0 ns, and all of an idle frame. The search-line
            // drivers hold KEY and MASK from slen's rise at 1.0 ns, so the
            // next key may come while this one is still being sensed.
            key_request_rise <= !(search_start || search_phase[0]);
        end

    // ------------------------------------------------------------------------
    // Falling group
    // ------------------------------------------------------------------------
    // The falling group runs free. Every output also takes a flop of the
    // rising group, so a frame that the rising group leaves idle stays
    // silent.
    logic [3:0] fall_phase;     // fall_phase[0] is high from 0.5 to 1.5 ns
    logic       sclk_fall;

    always_ff @(posedge gclk_n or negedge fall_reset_n)
        if (!fall_reset_n) begin
            fall_phase <= 4'b1000;
            sclk_fall  <= 1'b0;
        end else begin
            fall_phase <= {fall_phase[2:0], fall_phase[3]};

            // 1.5 or 2.5 to 4.5 ns
            sclk_fall <= !(fall_phase[3] || (fall_phase[0] && sdly0_long));
        end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    // The two inputs of each gate never change on the same edge, so the gate
    // cannot glitch.
    assign pre         = search_phase[0] && fall_phase[0];
    assign slen        = slen_rise;
    assign sclk        = sclk_rise && sclk_fall;
    assign valid       = valid_rise;
    assign key_request = key_request_rise;

endmodule
