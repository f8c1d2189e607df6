`timescale 1ns / 100ps

module wake_seq_tb;
    // the specification's counts, not the module's defaults
    localparam int N = 9;
    localparam int M = 1024;
    localparam realtime PERIOD = 10.0;
    localparam int P = 11264;
    localparam int W = 6;
    localparam int A = 1;
    localparam int C = 1;

    localparam int PULSES = 600;
    localparam int MAX_CYCLES = 600000;
    localparam int MAX_MESSAGES = 20;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic pd = 1'b0;
    logic osc = 1'b0;
    wire  fc;
    wire  init;
    wire  rw;
    wire  rs;

    wake_seq dut (.clk(clk), .rst_n(rst_n), .pd(pd), .osc(osc), .fc(fc), .init(init), .rw(rw), .rs(rs));

    int seed = 20240611;
    int failures = 0;
    int messages = 0;
    int unknowns = 0;
    int windows = 0;

    // The edge count moves before clk rises, so that every monitor reads the count of the
    // edge that its own event came from.
    int edges = 0;
    realtime last_edge = 0.0;

    initial begin
        #(PERIOD / 2);
        forever begin
            edges = edges + 1;
            last_edge = $realtime;
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // The part's osc is asynchronous to clk and runs near 1 us. Here it rises 0.1 ns after
    // every second clk edge: the count does not depend on its period, the bench reaches its
    // windows sooner, and no input changes at the same instant as an osc edge.
    int osc_edges = 0;

    always @(posedge clk)
        if (edges % 2 == 0) begin
            #0.1;
            osc_edges = osc_edges + 1;
            osc = 1'b1;
            #(PERIOD / 2) osc = 1'b0;
        end

    // bounded by cycles
    always @(posedge clk)
        if (edges > MAX_CYCLES) $fatal(1, "seq: time-out after %0d cycles", edges);

    function automatic int pick(int low, int high);
        int span = high - low + 1;
        int value = $random(seed) % span;
        if (value < 0) value += span;
        return low + value;
    endfunction

    task automatic fail(string what);
        failures++;
        if (messages < MAX_MESSAGES) $display("seq: %0t ns: %s", $time, what);
        else if (messages == MAX_MESSAGES) $display("seq: further mismatches not printed");
        messages++;
    endtask

    // reference model
    // fc rises with PD's fall unless reset is asserted, and falls with PD's rise, with reset,
    // or at the Nth rising edge of clk after PD fell. init is high through reset and for M
    // edges after its release.
    logic ref_fc = 1'b0;
    int   ref_left = 0;
    logic ref_init = 1'b1;
    int   ref_init_left = M;

    always @(negedge pd)
        if (rst_n === 1'b1) begin
            ref_fc = 1'b1;
            ref_left = N;
        end
    always @(posedge pd) ref_fc = 1'b0;
    always @(negedge rst_n) begin
        ref_fc = 1'b0;
        ref_init = 1'b1;
        ref_init_left = M;
    end
    always @(posedge clk) begin
        if (ref_fc && --ref_left == 0) ref_fc = 1'b0;
        if (rst_n === 1'b1 && ref_init && --ref_init_left == 0) ref_init = 1'b0;
    end

    // The refresh count is cleared while PD is low, reset is asserted or init is high. From
    // the first osc edge after its release, the window covers edges P - W + 2 to P + 1 of
    // every P, rs edges P - W + A + 2 to P - C + 1, and both fall as soon as PD falls.
    int   released_osc = 0;
    logic ref_rw = 1'b0;
    logic ref_rs = 1'b0;

    function automatic bit refresh_cleared();
        return rst_n !== 1'b1 || pd !== 1'b1 || ref_init !== 1'b0;
    endfunction

    task automatic refresh_levels();
        int phase;
        if (refresh_cleared()) released_osc = 0;
        phase = (released_osc - 2) % P;
        ref_rw = released_osc >= 2 && phase >= P - W;
        ref_rs = released_osc >= 2 && phase >= P - W + A && phase < P - C;
    endtask

    always @(posedge osc) begin
        if (!refresh_cleared()) released_osc++;
        refresh_levels();
    end
    always @(pd or rst_n or ref_init) refresh_levels();

    // release counts, compared when the next window opens
    int  fc_rise_edge = 0;
    int  ref_rise_edge = 0;
    int  fc_count = -1;
    int  ref_count = -1;
    bit  window_open = 1'b0;
    int  release_edge = 0;
    int  init_count = -1;
    int  ref_init_count = -1;
    bit  released = 1'b0;

    always @(posedge fc) fc_rise_edge = edges;
    always @(negedge fc) fc_count = edges - fc_rise_edge;
    always @(posedge ref_fc) ref_rise_edge = edges;
    always @(negedge ref_fc) ref_count = edges - ref_rise_edge;
    always @(negedge init) if (rst_n === 1'b1) init_count = edges - release_edge;
    always @(negedge ref_init) if (rst_n === 1'b1) ref_init_count = edges - release_edge;

    task automatic close_window();
        if (window_open) begin
            windows++;
            if (fc_count != ref_count)
                fail($sformatf("fc released after %0d edges, reference %0d", fc_count, ref_count));
        end
        window_open = 1'b0;
        fc_count = -1;
        ref_count = -1;
    endtask

    task automatic close_init();
        if (released && init_count != ref_init_count)
            fail($sformatf("init fell %0d edges after reset, reference %0d", init_count, ref_init_count));
        released = 1'b0;
        init_count = -1;
        ref_init_count = -1;
    endtask

    always @(negedge pd) begin
        close_window();
        window_open = rst_n === 1'b1;
    end
    always @(negedge rst_n) close_init();
    always @(posedge rst_n) begin
        release_edge = edges;
        released = 1'b1;
    end

    // levels, one step after every clock edge and input change
    bit armed = 1'b0;

    // Icarus 13 reads $isunknown of a concatenation that holds a net as unknown.
    function automatic bit unknown(logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    task automatic compare();
        if (unknown(fc) || unknown(init) || unknown(rw) || unknown(rs)) begin
            unknowns++;
            fail($sformatf("unknown output, fc %b, init %b, rw %b, rs %b", fc, init, rw, rs));
        end else begin
            if (fc !== ref_fc) fail($sformatf("fc %b, reference %b", fc, ref_fc));
            if (init !== ref_init) fail($sformatf("init %b, reference %b", init, ref_init));
            if (rw !== ref_rw) fail($sformatf("rw %b, reference %b", rw, ref_rw));
            if (rs !== ref_rs) fail($sformatf("rs %b, reference %b", rs, ref_rs));
        end
    endtask

    // refresh windows: where each starts after the release, its length, rs inside it, the
    // period, and no window while init is high or reset is asserted
    int rw_rise_osc = 0;
    int rs_rise_osc = 0;
    int rs_fall_osc = 0;
    int last_rw_rise = -1;
    int refresh_windows = 0;
    int cut_refresh = 0;
    int first_windows = 0;

    always @(posedge rw) begin
        if (ref_init !== 1'b0 || rst_n !== 1'b1) fail("rw rose while init was high or reset asserted");
        if (released_osc == P - W + 2) first_windows++;
        else if (last_rw_rise >= 0 && osc_edges - last_rw_rise != P)
            fail($sformatf("rw rose %0d osc edges after the last window, expected %0d", osc_edges - last_rw_rise, P));
        rw_rise_osc = osc_edges;
        last_rw_rise = osc_edges;
    end
    always @(posedge rs) begin
        if (rw !== 1'b1 || osc_edges - rw_rise_osc != A)
            fail($sformatf("rs rose %0d osc edges into the window, expected %0d", osc_edges - rw_rise_osc, A));
        rs_rise_osc = osc_edges;
    end
    always @(negedge rs) rs_fall_osc = osc_edges;
    always @(negedge rw)
        if (pd === 1'b1 && rst_n === 1'b1) begin
            refresh_windows++;
            if (osc_edges - rw_rise_osc != W)
                fail($sformatf("rw lasted %0d osc edges, expected %0d", osc_edges - rw_rise_osc, W));
            if (osc_edges - rs_fall_osc != C || rs_fall_osc <= rs_rise_osc)
                fail($sformatf("rs fell %0d osc edges before rw, expected %0d", osc_edges - rs_fall_osc, C));
        end else begin
            cut_refresh++;
            last_rw_rise = -1;
        end
    always @(pd or rst_n or ref_init) if (refresh_cleared()) last_rw_rise = -1;

    always @(clk or osc or pd or rst_n)
        if (armed) begin
            #0.1;
            compare();
        end

    // stimulus
    // Inputs change between clock edges, never on one: PD is asynchronous, and an edge at
    // the same instant makes the count depend on the simulator's event order. With no edge
    // to wait for, the change stays inside the current cycle.
    task automatic after_edges(int count);
        int ticks_left;
        if (count > 0) begin
            repeat (count) @(posedge clk);
            #(pick(2, 98) * 0.1);
        end else begin
            ticks_left = $rtoi((last_edge + PERIOD - $realtime) * 10.0 + 0.5);
            #(pick(1, ticks_left - 1) * 0.1);
        end
    endtask

    task automatic pd_pulse(int high_edges, int low_edges);
        pd = 1'b1;
        after_edges(high_edges);
        pd = 1'b0;
        after_edges(low_edges);
    endtask

    task automatic reset_pulse(int edges_low);
        rst_n = 1'b0;
        after_edges(edges_low);
        rst_n = 1'b1;
    endtask

    task automatic after_osc(int count);
        repeat (count) @(posedge osc);
        #(pick(2, 98) * 0.1);
    endtask

    int high_edges;
    int low_edges;
    int short_highs = 0;
    int cut_windows = 0;
    int full_windows = 0;
    int long_windows = 0;

    initial begin
        // the outputs may be unknown only until the first reset
        #2.3;
        rst_n = 1'b0;
        armed = 1'b1;
        after_edges(2);
        rst_n = 1'b1;

        // power-up window with PD low, then with PD high all through it
        after_edges(M + 20);
        pd = 1'b1;
        reset_pulse(3);
        after_edges(M + 20);

        // reset in the middle of each window, and PD falling during reset
        reset_pulse(1);
        after_edges(M / 2);
        reset_pulse(2);
        after_edges(M + 20);
        pd = 1'b0;
        after_edges(3);
        reset_pulse(1);
        after_edges(M / 2);
        pd = 1'b1;
        after_edges(2);
        rst_n = 1'b0;
        after_edges(1);
        pd = 1'b0;
        after_edges(2);
        rst_n = 1'b1;
        after_edges(M + 20);

        // PD pulses
        // High widths run from under a clock period to well past the window. Low widths end
        // inside the window, in the cycle after its last edge, a cycle later, or long after.
        for (int pulse = 0; pulse < PULSES; pulse++) begin
            case (pick(0, 3))
                0: high_edges = 0;
                1: high_edges = pick(1, N - 1);
                2: high_edges = N;
                default: high_edges = pick(N + 1, 5 * N);
            endcase
            case (pick(0, 4))
                0: low_edges = 0;
                1: low_edges = pick(1, N - 1);
                2: low_edges = N;
                3: low_edges = N + 1;
                default: low_edges = pick(N + 2, 5 * N);
            endcase
            pd_pulse(high_edges, low_edges);
            if (high_edges == 0) short_highs++;
            if (low_edges < N) cut_windows++;
            else if (low_edges == N) full_windows++;
            else long_windows++;
        end

        // one more reset with PD high, checked to the end of its window
        pd = 1'b1;
        reset_pulse(2);
        after_edges(M + 20);

        // refresh: the count started as init fell, with PD high throughout; two windows, then
        // PD falls in the middle of the third
        after_osc(3 * P - W / 2 + 2 - released_osc);
        if (rw !== 1'b1) fail("no refresh window where PD is to fall inside one");
        pd = 1'b0;
        after_edges(3);

        // PD high again: reset asserted inside the first window, so that rw and rs fall at
        // once, then PD high through the next init window and a window after it
        pd = 1'b1;
        after_osc(P - W + 3 + A);
        if (rs !== 1'b1) fail("no rs where reset is to be asserted inside it");
        rst_n = 1'b0;
        after_osc(P + W);
        rst_n = 1'b1;
        after_osc(P + M / 2 + 2 * W);

        close_window();
        close_init();
        armed = 1'b0;
        $display("seq: %0d PD pulses, %0d high for less than a cycle", PULSES, short_highs);
        $display("seq: PD low for %0d to %0d edges %0d times, for %0d edges %0d times, for more %0d times",
                 0, N - 1, cut_windows, N, full_windows, long_windows);
        $display("seq: %0d fc windows compared, %0d cycles, %0d unknown samples", windows, edges, unknowns);
        $display("seq: %0d refresh windows in full, %0d first after a release, %0d cut by PD or reset, %0d osc edges",
                 refresh_windows, first_windows, cut_refresh, osc_edges);
        if (refresh_windows < 3 || first_windows < 3 || cut_refresh < 2)
            fail("the refresh sequence did not run as planned");
        $display("seq: done");
        $display("failures = %0d", failures);
        $finish(0);
    end
endmodule
