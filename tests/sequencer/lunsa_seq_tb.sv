`timescale 1ns/1ps
// ============================================================================
// lunsa_seq_tb.sv  Self-checking testbench of the search sequencer
// ============================================================================

module lunsa_seq_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    localparam int HALF_PS        = 500;
    localparam int SAMPLE_PS      = 350;    // sample point inside each half period
    localparam int MAX_HALVES     = 8192;
    localparam int MAX_EPISODES   = 32;
    localparam int MAX_PRINTED    = 60;
    localparam int MIN_EXACT      = 3;      // stable searches needed per sdly setting
    localparam int MIN_SEARCHES   = 100;
    localparam int MIN_IDLE       = 10;
    localparam int MAX_LATENCY_PS = 8000;

    localparam int PRE   = 4;
    localparam int SLEN  = 3;
    localparam int SCLK  = 2;
    localparam int VALID = 1;
    localparam int KEYRQ = 0;

    // ------------------------------------------------------------------------
    // Device under test
    // ------------------------------------------------------------------------
    logic       clk   = 1'b1;
    logic       rst_n = 1'b1;
    logic       en    = 1'b0;
    logic [1:0] sdly  = 2'd1;
    wire        pre, slen, sclk, valid, key_request;
    wire  [4:0] outs  = {pre, slen, sclk, valid, key_request};

    lunsa_seq dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .en          (en),
        .sdly        (sdly),
        .pre         (pre),
        .slen        (slen),
        .sclk        (sclk),
        .valid       (valid),
        .key_request (key_request)
    );

    // rising edges on whole nanoseconds
    always #0.5 clk = ~clk;

    // ------------------------------------------------------------------------
    // Results
    // ------------------------------------------------------------------------
    int failures        = 0;
    int unknown_outputs = 0;
    int printed         = 0;
    bit armed           = 1'b0;     // set when reset first asserts
    bit stimulus_done   = 1'b0;

    function automatic longint now_ps();
        return longint'($realtime * 1000.0);
    endfunction

    function automatic string bit_name(int b);
        case (b)
            PRE:     return "pre";
            SLEN:    return "slen";
            SCLK:    return "sclk";
            VALID:   return "valid";
            default: return "key_request";
        endcase
    endfunction

    task automatic fail(longint at_ps, string message);
        failures++;
        if (printed < MAX_PRINTED)
            $display("FAIL  %0d ps  %s", at_ps, message);
        else if (printed == MAX_PRINTED)
            $display("FAIL  further failures are counted but not printed");
        printed++;
    endtask

    // ------------------------------------------------------------------------
    // Records
    // ------------------------------------------------------------------------
    logic [4:0] sampled   [0:MAX_HALVES-1];
    logic       en_half   [0:MAX_HALVES-1];
    logic [1:0] sdly_half [0:MAX_HALVES-1];
    int         halves_recorded = 0;

    longint assert_ps  [0:MAX_EPISODES-1];
    longint release_ps [0:MAX_EPISODES-1];
    int     episodes = 0;

    // inputs at every clock edge
    always @(clk) begin : edge_record
        int h;
        h = int'(now_ps() / HALF_PS);
        if (h < MAX_HALVES) begin
            en_half[h]   = en;
            sdly_half[h] = sdly;
        end
    end

    // outputs once in every half period
    initial begin : half_record
        #(SAMPLE_PS / 1000.0);
        forever begin
            if (halves_recorded < MAX_HALVES) begin
                sampled[halves_recorded] = outs;
                halves_recorded++;
            end
            #(HALF_PS / 1000.0);
        end
    end

    // ------------------------------------------------------------------------
    // Checks at every 100 ps
    // ------------------------------------------------------------------------
    initial begin : tick_checks
        #0.02;
        forever begin
            if (armed) begin
                for (int b = 0; b < 5; b++)
                    if (outs[b] !== 1'b0 && outs[b] !== 1'b1)
                        unknown_outputs++;
                if (rst_n === 1'b0 && outs !== 5'b0)
                    fail(now_ps(), $sformatf("outputs %b in reset, all must be 0", outs));
                if (pre === 1'b1 && slen === 1'b1)
                    fail(now_ps(), "pre and slen both high");
                if (sclk === 1'b1 && slen !== 1'b1)
                    fail(now_ps(), "sclk high while slen is low");
            end
            #0.1;
        end
    end

    // ------------------------------------------------------------------------
    // Checks at every output edge
    // ------------------------------------------------------------------------
    // Changes made by reset assertion are asynchronous and are exempt.
    logic [4:0] last_outs = 5'bx;
    longint     last_change_ps [0:4];

    initial
        for (int b = 0; b < 5; b++)
            last_change_ps[b] = -1_000_000;

    always @(outs) begin : edge_checks
        longint t;
        t = now_ps();
        for (int b = 0; b < 5; b++)
            if (outs[b] !== last_outs[b]) begin
                if (armed && rst_n === 1'b1) begin
                    if (t == last_change_ps[b])
                        fail(t, {bit_name(b), " glitched"});
                    else if (t % HALF_PS != 0)
                        fail(t, {bit_name(b), " moved off the 0.5 ns grid"});
                    else if (t - last_change_ps[b] < HALF_PS)
                        fail(t, $sformatf("%s pulse of %0d ps, shortest allowed is 500 ps",
                                          bit_name(b), t - last_change_ps[b]));
                end
                last_outs[b]      = outs[b];
                last_change_ps[b] = t;
            end
    end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------
    int unsigned lcg = 32'h1d5a_3c07;

    function automatic int unsigned next_random(int unsigned range);
        lcg = lcg * 32'd1103515245 + 32'd12345;
        return (lcg >> 16) % range;
    endfunction

    task automatic wait_until(real t_ns);
        if (t_ns > $realtime)
            #(t_ns - $realtime);
    endtask

    task automatic assert_reset(real t_ns);
        wait_until(t_ns);
        rst_n = 1'b0;
        armed = 1'b1;
        assert_ps[episodes]  = now_ps();
        release_ps[episodes] = -1;
    endtask

    task automatic release_reset(real t_ns);
        wait_until(t_ns);
        rst_n = 1'b1;
        release_ps[episodes] = now_ps();
        episodes++;
    endtask

    // next rising edge at least gap_ns from now
    function automatic real edge_after(real gap_ns);
        return $ceil($realtime + gap_ns);
    endfunction

    // a quarter period into the high or the low phase, whole_ns periods on
    task automatic wait_phase(int whole_ns, bit low_phase);
        real target;
        target = $floor($realtime) + whole_ns + (low_phase ? 0.75 : 0.25);
        if (target < $realtime + 0.1)
            target = target + 1.0;
        wait_until(target);
    endtask

    // en and sdly moved every 0.3 to 0.9 ns while reset is held
    task automatic toggle_inputs(real until_ns);
        while ($realtime + 0.9 < until_ns) begin
            #(0.3 + 0.1 * next_random(7));
            en   = ~en;
            sdly = 2'(next_random(4));
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    real release_offsets [0:7] = '{0.25, 0.75, 0.05, 0.45, 0.55, 0.95, 0.15, 0.65};
    real assert_offsets  [0:7] = '{0.7, 2.8, 1.3, 3.2, 0.2, 2.3, 3.75, 1.9};
    int  sdly_order      [0:12] = '{0, 3, 0, 2, 1, 2, 3, 1, 0, 1, 3, 2, 0};

    initial begin : stimulus
        real edge_ns;
        real t;

        // reset released in every phase of the clock
        assert_reset(2.3);
        for (int i = 0; i < 8; i++) begin
            edge_ns = edge_after(6.0);
            if (i % 2 == 0)
                toggle_inputs(edge_ns - 2.0);
            en   = (i != 1);
            sdly = 2'd1;
            release_reset(edge_ns + release_offsets[i]);
            if (i == 1) begin
                wait_until(edge_ns + 9.25);
                en = 1'b1;
            end
            assert_reset(edge_ns + 27.0 + assert_offsets[i]);
        end

        // every sdly setting over consecutive searches
        edge_ns = edge_after(4.0);
        en   = 1'b1;
        sdly = 2'd0;
        release_reset(edge_ns + 0.25);
        t = edge_ns + 8.75;
        foreach (sdly_order[j]) begin
            wait_until(t);
            sdly = 2'(sdly_order[j]);
            t = t + 24.0;
        end
        wait_until(t);

        // en raised and dropped in both clock phases
        sdly = 2'd1;
        for (int j = 0; j < 60; j++) begin
            wait_phase(next_random(7), next_random(2));
            en = ~en;
        end
        en = 1'b1;

        // sdly changed while searching, in both clock phases
        for (int round = 0; round < 3; round++)
            foreach (sdly_order[j]) begin
                wait_phase(next_random(9) + 1, next_random(2));
                sdly = 2'(sdly_order[j]);
            end

        // en and sdly together
        for (int j = 0; j < 80; j++) begin
            wait_phase(next_random(5), next_random(2));
            if (next_random(2) == 0)
                en = ~en;
            else
                sdly = 2'(next_random(4));
        end

        // reset asserted during a search, with the inputs still moving
        en   = 1'b1;
        sdly = 2'd1;
        #20.0;
        assert_reset($realtime + 0.7);
        toggle_inputs($realtime + 12.0);
        stimulus_done = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Frame checks
    // ------------------------------------------------------------------------
    int exact_searches [0:3] = '{0, 0, 0, 0};
    int searches       = 0;
    int idle_frames    = 0;
    int moved_settings = 0;

    function automatic int table_halves(logic [1:0] setting);
        // d in half periods: 1.0, 1.5, 2.0 and 2.0 ns
        case (setting)
            2'd0:    return 2;
            2'd1:    return 3;
            default: return 4;
        endcase
    endfunction

    function automatic longint sample_time(int h);
        return longint'(h) * HALF_PS + SAMPLE_PS;
    endfunction

    // Checks the frame that starts at half fh against the search table and
    // returns 1 when it holds a whole search. Samples at or after stop_ps
    // belong to the next reset.
    task automatic check_frame(input int fh, input longint stop_ps,
                               input bit after_search, output bit whole_search);
        int         available;
        bit         is_search;
        bit         en_high;
        bit         en_low;
        bit         stable;
        int         decision;
        int         expected_halves;
        logic [1:0] setting;
        logic [4:0] expected;
        int         k;

        whole_search = 1'b0;
        available = 0;
        while (available < 8 && fh + available < halves_recorded
               && sample_time(fh + available) < stop_ps)
            available++;
        if (available == 0)
            return;

        // search or idle, from key_request in the first half
        is_search = (sampled[fh][KEYRQ] === 1'b0);

        // en held over the three periods before the frame decides it
        k = fh / 2;
        en_high = 1'b1;
        en_low  = 1'b1;
        for (int j = k - 3; j <= k; j++)
            if (j >= 0) begin
                en_high &= (en_half[2 * j] === 1'b1);
                en_low  &= (en_half[2 * j] === 1'b0);
            end
        if (en_high && !is_search)
            fail(fh * HALF_PS, "en was held high but no search started");
        if (en_low && is_search)
            fail(fh * HALF_PS, "a search started while en was held low");

        // evaluate time
        setting = sdly_half[fh];
        stable  = 1'b1;
        for (int h = fh - 4; h < fh + 8; h++)
            if (h >= 0 && h < MAX_HALVES && sdly_half[h] !== setting)
                stable = 1'b0;

        decision = -1;
        for (int i = 2; i < available; i++)
            if (decision < 0 && sampled[fh + i][SCLK] === 1'b1)
                decision = i - 2;

        expected_halves = table_halves(setting);
        if (is_search && available == 8) begin
            if (decision < 0)
                fail(fh * HALF_PS, "search made no decision");
            else if (stable && decision != expected_halves)
                fail(fh * HALF_PS,
                     $sformatf("sdly %0d: sclk rose %0d ps after slen, table gives %0d ps",
                               setting, decision * HALF_PS, expected_halves * HALF_PS));
            else if (!stable && (decision < 2 || decision > 4))
                fail(fh * HALF_PS,
                     $sformatf("sdly moved: sclk rose %0d ps after slen, outside the table",
                               decision * HALF_PS));
            if (stable)
                exact_searches[setting]++;
            else
                moved_settings++;
        end
        if (!stable) begin
            if (decision >= 2 && decision <= 4)
                expected_halves = decision;
            else
                expected_halves = 4;
        end

        // every output in every half period
        for (int i = 0; i < available; i++) begin
            expected[PRE]   = is_search && i == 1;
            expected[SLEN]  = is_search && i >= 2;
            expected[SCLK]  = is_search && i >= 2 + expected_halves;
            expected[KEYRQ] = !is_search || i >= 4;
            expected[VALID] = after_search && i < 2;
            for (int b = 0; b < 5; b++)
                if (sampled[fh + i][b] !== expected[b])
                    fail(sample_time(fh + i),
                         $sformatf("%s is %b, the %s frame from %0d ps gives %b",
                                   bit_name(b), sampled[fh + i][b],
                                   is_search ? "search" : "idle", fh * HALF_PS,
                                   expected[b]));
        end

        if (available == 8) begin
            if (is_search)
                searches++;
            else
                idle_frames++;
        end
        whole_search = is_search && available == 8;
    endtask

    // Finds the first frame after each reset release and checks every frame
    // from there to the next reset. The first frame must start the same
    // number of periods after the first rising edge that follows release.
    longint reference_latency = -1;

    task automatic check_episodes();
        longint stop_ps;
        longint first_edge_ps;
        longint latency;
        int     h;
        int     frame_half;
        bit     after_search;
        bit     whole_search;
        int     released = 0;

        for (int e = 0; e < episodes; e++) begin
            stop_ps = (e + 1 < MAX_EPISODES && assert_ps[e + 1] > 0)
                      ? assert_ps[e + 1] : sample_time(halves_recorded);

            h = 0;
            while (h < halves_recorded && sample_time(h) <= release_ps[e])
                h++;
            while (h < halves_recorded && sample_time(h) < stop_ps && sampled[h] === 5'b0)
                h++;
            if (h >= halves_recorded || sample_time(h) >= stop_ps) begin
                fail(release_ps[e], "no output rose after reset release");
                continue;
            end
            if (^sampled[h] === 1'bx) begin
                fail(sample_time(h), "unknown output after reset release");
                continue;
            end
            frame_half = h - (h % 2);

            first_edge_ps = (release_ps[e] / 1000 + 1) * 1000;
            latency = longint'(frame_half) * HALF_PS - first_edge_ps;
            if (latency < 0 || latency > MAX_LATENCY_PS)
                fail(release_ps[e], $sformatf("first frame %0d ps after release edge", latency));
            else if (reference_latency < 0)
                reference_latency = latency;
            else if (latency != reference_latency)
                fail(release_ps[e],
                     $sformatf("first frame %0d ps after the release edge, first release gave %0d ps",
                               latency, reference_latency));
            released++;

            after_search = 1'b0;
            for (int fh = frame_half; fh < halves_recorded && sample_time(fh) < stop_ps; fh += 8) begin
                check_frame(fh, stop_ps, after_search, whole_search);
                after_search = whole_search;
            end
        end

        if (released < 9)
            fail(0, $sformatf("only %0d reset releases reached a frame", released));
    endtask

    // ------------------------------------------------------------------------
    // End of run
    // ------------------------------------------------------------------------
    initial begin : finish
        wait (stimulus_done);
        #1.0;
        check_episodes();

        for (int s = 0; s < 4; s++)
            if (exact_searches[s] < MIN_EXACT)
                fail(0, $sformatf("only %0d stable searches at sdly %0d", exact_searches[s], s));
        if (searches < MIN_SEARCHES)
            fail(0, $sformatf("only %0d whole searches checked", searches));
        if (idle_frames < MIN_IDLE)
            fail(0, $sformatf("only %0d idle frames checked", idle_frames));
        if (moved_settings == 0)
            fail(0, "no search saw sdly move");

        $display("checked %0d searches (stable at sdly 0 to 3: %0d %0d %0d %0d), %0d with sdly moving, %0d idle frames",
                 searches, exact_searches[0], exact_searches[1], exact_searches[2],
                 exact_searches[3], moved_settings, idle_frames);
        $display("first frame %0d ps after the first rising edge that follows reset release",
                 reference_latency);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
