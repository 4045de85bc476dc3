`timescale 1ns / 1ps

module counter_tb;

    localparam real REF_PERIOD_NS = 20.0;
    localparam int  RING = 1 << 17;          // reference edges remembered, more than the longest gate
    localparam int  WRAP = 1 << 24;
    localparam int  JITTER_PS = 15;          // uniform, on each half period

    // DUT
    logic        clk_ref = 1'b0;
    logic        clk_div = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic [15:0] n_cycles = '0;
    logic [23:0] count;
    logic        done;

    ilona_counter dut (
        .clk_ref  (clk_ref),
        .rst_n    (rst_n),
        .clk_div  (clk_div),
        .start    (start),
        .n_cycles (n_cycles),
        .count    (count),
        .done     (done)
    );

    always #(REF_PERIOD_NS / 2) clk_ref = ~clk_ref;

    // DIVIDED CLOCK MODEL
    bit     div_enable = 1'b0;
    bit     div_busy = 1'b0;
    int     div_high_ps;
    int     div_low_ps;
    int     div_jitter_ps;
    real    div_phase_ns;
    int     jitter_seed = 1009;
    longint div_edges = 0;                   // rising edges generated so far

    always begin
        wait (div_enable);
        div_busy = 1'b1;
        #(div_phase_ns);
        while (div_enable) begin
            clk_div = 1'b1;
            div_edges++;
            #((div_high_ps + $dist_uniform(jitter_seed, -div_jitter_ps, div_jitter_ps)) * 1ps);
            clk_div = 1'b0;
            #((div_low_ps + $dist_uniform(jitter_seed, -div_jitter_ps, div_jitter_ps)) * 1ps);
        end
        div_busy = 1'b0;
    end

    task automatic stop_div();
        div_enable = 1'b0;
        wait (!div_busy);
    endtask

    // The first rising edge comes phase_ns after a reference edge.
    task automatic start_div(input int period_ps, input real phase_ns, input int jitter_ps);
        stop_div();
        div_high_ps = period_ps / 2;
        div_low_ps = period_ps - period_ps / 2;
        div_jitter_ps = jitter_ps;
        div_phase_ns = phase_ns;
        @(posedge clk_ref);
        div_enable = 1'b1;
    endtask

    // Runs the counter up quickly, at 2 ps a period with no bookkeeping per edge. RTL has no setup or
    // hold to break, and the record of reference edges is stale until it returns.
    task automatic free_run(input int edges);
        stop_div();
        repeat (edges) begin
            clk_div = 1'b1;
            #0.001 clk_div = 1'b0;
            #0.001;
        end
        div_edges += edges;
    endtask

    // REFERENCE EDGE RECORD
    // edges_at_ref[k] holds the divided edges generated before reference edge k. A divided edge
    // that falls on the same picosecond may land on either side, which the tolerance of one covers.
    int     ref_edges = 0;
    longint edges_at_ref [0:RING-1];

    always @(posedge clk_ref) begin
        edges_at_ref[ref_edges % RING] = div_edges;
        ref_edges++;
    end

    function automatic longint edges_between(input int first, input int last);
        return edges_at_ref[last % RING] - edges_at_ref[first % RING];
    endfunction

    // CASE BOOKKEEPING
    int        failures = 0;
    logic [24:0] unknown_bits = '0;          // {done, count} bits seen X or Z in the reset tests
    string     case_name;
    string     problems;

    task automatic begin_case(input string name);
        case_name = name;
        problems = "";
    endtask

    // Icarus 13 gives an empty string from ?: on strings, so this is an if.
    task automatic note(input string problem);
        if (problems == "")
            problems = problem;
        else
            problems = {problems, "; ", problem};
    endtask

    task automatic end_case();
        if (problems != "") begin
            failures++;
            $display("FAIL %s: %s", case_name, problems);
        end
    endtask

    function automatic bit within_one(input logic [23:0] value, input longint expected);
        logic [23:0] difference;
        difference = value - expected[23:0];
        return !$isunknown(value) && (difference == 24'd0 || difference == 24'd1 || difference == 24'hffffff);
    endfunction

    // Every output bit must be a known 0.
    task automatic judge_outputs(input string when);
        logic [24:0] outputs;
        int unknown;
        int high;
        outputs = {done, count};
        unknown = 0;
        high = 0;
        for (int i = 0; i < 25; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown_bits[i] = 1'b1;
                unknown++;
            end else if (outputs[i] === 1'b1) begin
                high++;
            end
        end
        if (unknown || high)
            note($sformatf("%s: %0d output bits unknown, %0d high (done %b, count %h)", when, unknown, high, done, count));
    endtask

    // GATE
    // START rises 1 ns after a reference edge, so the DUT sees it at the next one (E0). done_edge
    // is the reference edge after which DONE was first seen high, or -1.
    task automatic gate(input int n, output int first, output int done_edge);
        @(posedge clk_ref);
        #1;
        n_cycles = n[15:0];
        start = 1'b1;
        first = ref_edges;
        @(posedge clk_ref);
        #1;
        start = 1'b0;
        if (n > 0 && done !== 1'b0)
            note("DONE did not fall at START");
        for (int waited = 0; done !== 1'b1 && waited < n + 8; waited++) begin
            @(posedge clk_ref);
            #1;
        end
        done_edge = done === 1'b1 ? ref_edges - 1 : -1;
    endtask

    task automatic check_done(input int n, input int first, input int done_edge);
        if (done_edge < 0)
            note($sformatf("no DONE within %0d reference cycles", n + 8));
        else if (done_edge != first + n)
            note($sformatf("DONE rose %0d reference cycles after E0, not %0d", done_edge - first, n));
    endtask

    // COUNT must hold the divided edges between reference edges E0-2 and E0+n-2, to within one.
    task automatic check_gate(input int n, input int first, input int done_edge);
        longint expected;
        expected = edges_between(first - 2, first + n - 2);
        check_done(n, first, done_edge);
        if (done_edge >= 0 && !within_one(count, expected))
            note($sformatf("count %0d (%h), expected %0d", count, count, expected));
    endtask

    task automatic counted_gate(input string name, input int n);
        int first;
        int done_edge;
        begin_case(name);
        gate(n, first, done_edge);
        check_gate(n, first, done_edge);
        end_case();
    endtask

    // Exactly 0, since no divided edge falls inside the gate.
    task automatic check_zero(input int n, input int first, input int done_edge);
        check_done(n, first, done_edge);
        if (count !== 24'd0)
            note($sformatf("count %h, not 0", count));
        if (edges_between(first - 2, first + n - 2) != 0)
            note("the model made divided edges inside the gate");
    endtask

    task automatic zero_gate(input string name, input int n);
        int first;
        int done_edge;
        begin_case(name);
        gate(n, first, done_edge);
        check_zero(n, first, done_edge);
        end_case();
    endtask

    // Asserted and released off the reference edges
    task automatic pulse_reset(input real assert_delay_ns, input int cycles);
        #(assert_delay_ns) rst_n = 1'b0;
        #0.5;
        judge_outputs("in reset");
        repeat (cycles) @(posedge clk_ref);
        #11.2 rst_n = 1'b1;
    endtask

    // FREQUENCY AND GATE SWEEP
    task automatic sweep(input real tank_ghz, input real phase_ns);
        int period_ps;
        int gates [6] = '{1, 2, 3, 17, 250, 2000};
        period_ps = $rtoi(16000.0 / tank_ghz + 0.5);
        start_div(period_ps, phase_ns, JITTER_PS);
        repeat (4) @(posedge clk_ref);
        foreach (gates[i])
            counted_gate($sformatf("%.2f GHz / 16, n = %0d", tank_ghz, gates[i]), gates[i]);
    endtask

    // SEQUENCE
    int     first;
    int     done_edge;
    longint release_edges;

    initial begin
        // Power-up reset with clk_div stopped
        begin_case("reset with clk_div stopped");
        #1.3 rst_n = 1'b0;
        repeat (3) @(posedge clk_ref);
        #3.7;
        judge_outputs("in reset");
        rst_n = 1'b1;
        repeat (6) @(posedge clk_ref);
        #1;
        judge_outputs("after release");
        end_case();

        zero_gate("clk_div stopped since reset, n = 20", 20);

        begin_case("n = 0 after reset");
        rst_n = 1'b0;
        #7.1 rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);
        #1;
        if (done !== 1'b0)
            note("DONE high before START");
        gate(0, first, done_edge);
        check_zero(0, first, done_edge);
        end_case();

        // Band, then the ends of the tuning range
        sweep(2.33, 1.1);
        sweep(2.43, 4.9);
        sweep(2.53, 13.6);
        sweep(2.0, 7.3);
        sweep(2.7, 18.2);

        start_div(6584, 9.4, JITTER_PS);
        counted_gate("2.43 GHz / 16, n = 65535", 65535);

        begin_case("n = 0 after a count");
        if (count == 24'd0 || done !== 1'b1)
            note("no count held before START");
        gate(0, first, done_edge);
        check_zero(0, first, done_edge);
        end_case();

        // New START while DONE is high
        counted_gate("2.43 GHz / 16, n = 40 before a restart", 40);
        begin_case("START while DONE is high, n = 25");
        if (done !== 1'b1)
            note("DONE low before START");
        gate(25, first, done_edge);
        check_gate(25, first, done_edge);
        end_case();

        // Oscillator stopping mid-gate, then stopped
        begin_case("clk_div stopping mid-gate, n = 100");
        fork
            gate(100, first, done_edge);
            begin
                repeat (41) @(posedge clk_ref);
                #2.9;
                stop_div();
            end
        join
        check_gate(100, first, done_edge);
        end_case();

        repeat (3) @(posedge clk_ref);
        zero_gate("clk_div stopped after running, n = 30", 30);

        // Reset in mid-gate, while COUNT still holds the last result, then while DONE is high
        start_div(6324, 3.3, JITTER_PS);
        repeat (4) @(posedge clk_ref);
        counted_gate("2.53 GHz / 16 before a mid-gate reset, n = 20", 20);
        begin_case("reset in mid-gate, n = 300");
        fork
            gate(300, first, done_edge);
            begin
                repeat (100) @(posedge clk_ref);
                pulse_reset(7.3, 3);
            end
        join
        judge_outputs("after the gate's end");
        end_case();

        counted_gate("2.53 GHz / 16 after a mid-gate reset, n = 50", 50);
        begin_case("reset while DONE is high");
        pulse_reset(13.9, 2);
        repeat (4) @(posedge clk_ref);
        #1;
        judge_outputs("after release");
        end_case();

        // 24-bit wrap
        // The counter can't be preloaded, so it is run up from reset to 40 below 2^24. The first two
        // divided edges after release only clear the reset synchroniser. The run up costs about
        // 25 s in Icarus, nearly all of it in the counter's own processes.
        begin_case("2.53 GHz / 16 across the 24-bit wrap, n = 40");
        stop_div();
        rst_n = 1'b0;
        #5.5 rst_n = 1'b1;
        release_edges = div_edges + 2;
        free_run(WRAP - 40 + 2);
        start_div(6324, 2.2, JITTER_PS);
        gate(40, first, done_edge);
        check_gate(40, first, done_edge);
        if (edges_at_ref[(first - 2) % RING] - release_edges >= WRAP
                || edges_at_ref[(first + 38) % RING] - release_edges <= WRAP)
            note("the gate did not straddle the wrap");
        end_case();
        stop_div();

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_bits));
        $finish;
    end

endmodule
