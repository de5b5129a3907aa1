// -----------------------------------------------------------------------------
// tuner_tb.sv -- self-checking testbench of the tuner
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tuner_tb;

    localparam realtime PERIOD        = 50.0;
    localparam int      WAIT_CYCLES   = 100;
    localparam int      SETTLE_CYCLES = 60;
    localparam int      N             = 2;
    localparam realtime RUN_LIMIT     = 30000.0;
    localparam realtime HOLD_TIME     = 2000.0;
    localparam realtime CMP_DELAY     = 5.0;
    localparam realtime SKEW          = 3.0;

    // Clocks from the last input that starts a run to done
    localparam int      RUN_CYCLES    = 3 + WAIT_CYCLES + 5 * (SETTLE_CYCLES + N + 1);

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       auto = 1'b1;
    logic       ready = 1'b0;
    logic [3:0] t = 4'b1010;
    wire        cmp;
    wire  [4:0] q;
    wire  [4:0] m;
    wire        mrst;
    wire        men;
    wire        strobe;
    wire        done;
    wire        sat;

    tuner dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .auto   (auto),
        .ready  (ready),
        .cmp    (cmp),
        .t      (t),
        .q      (q),
        .m      (m),
        .mrst   (mrst),
        .men    (men),
        .strobe (strobe),
        .done   (done),
        .sat    (sat)
    );

    // -------------------------------------------------------------------------
    // Failures
    // -------------------------------------------------------------------------

    int    failures = 0;
    string phase = "reset";

    // Icarus 13 gives $isunknown of a concatenation of nets wrongly, so a
    // reduction stands in for it.
    function automatic bit known(input logic [63:0] value);
        return (^value) !== 1'bx;
    endfunction

    function automatic void check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.1f ns, %s: %s", $realtime, phase, what);
        end
    endfunction

    // -------------------------------------------------------------------------
    // Clock
    // -------------------------------------------------------------------------

    logic    clock_running = 1'b1;
    realtime stall_end = 0.0;

    always begin
        #(PERIOD / 2);
        if (clock_running) clk = !clk;
    end

    // -------------------------------------------------------------------------
    // Behavioural master and comparator
    // -------------------------------------------------------------------------

    // The comparator decides on strobe's rising edge and sits reset (cmp = 0)
    // while strobe is low. cmp = 1 means the master is fast (m above target).
    logic [4:0] target = 5'd0;
    logic       decision = 1'b0;

    always @(posedge strobe) decision = (m > target);
    assign #(CMP_DELAY) cmp = strobe & decision;

    // -------------------------------------------------------------------------
    // Trial protocol
    // -------------------------------------------------------------------------

    realtime    m_changed = 0.0;
    realtime    mrst_rose = 0.0;
    realtime    mrst_fell = 0.0;
    realtime    strobe_rose = 0.0;
    logic [4:0] m_at_release = 5'd0;
    int         strobes = 0;

    // A stopped clock stretches every interval across it, so those are not timed
    function automatic bit clock_ran_since(input realtime start);
        return start >= stall_end;
    endfunction

    always @(m) m_changed = $realtime;
    always @(posedge mrst) mrst_rose = $realtime;

    always @(negedge mrst) begin
        mrst_fell    = $realtime;
        m_at_release = m;
        check(men === 1'b1, "mrst opened with the master off");
        if (clock_ran_since(m_changed)) begin
            check($realtime - m_changed >= SETTLE_CYCLES * PERIOD - SKEW,
                  $sformatf("m settled only %0.1f ns before mrst opened", $realtime - m_changed));
        end
        if (clock_ran_since(mrst_rose)) begin
            check($realtime - mrst_rose >= SETTLE_CYCLES * PERIOD - SKEW,
                  $sformatf("the master was reset only %0.1f ns", $realtime - mrst_rose));
        end
    end

    always @(posedge strobe) begin
        strobe_rose = $realtime;
        strobes++;
        check(mrst === 1'b0, "strobe rose with the master in reset");
        check(men === 1'b1, "strobe rose with the master off");
        check(m === m_at_release, $sformatf("m moved from %0d to %0d while integrating", m_at_release, m));
        if (clock_ran_since(mrst_fell)) begin
            check($realtime - mrst_fell > N * PERIOD - SKEW && $realtime - mrst_fell < N * PERIOD + SKEW,
                  $sformatf("integrated %0.1f ns, not %0d periods", $realtime - mrst_fell, N));
        end
    end

    // A reset drops strobe and closes mrst together, so only a strobe that
    // ends in a decision is timed.
    always @(negedge strobe) begin
        realtime width;
        bit      decided;

        width   = $realtime - strobe_rose;
        decided = rst_n && auto && ready;
        #(SKEW);
        check(mrst === 1'b1, "strobe fell without closing mrst");
        if (decided && clock_ran_since(strobe_rose)) begin
            check(width > PERIOD - SKEW && width < PERIOD + SKEW,
                  $sformatf("strobe was high %0.1f ns, not one period", width));
        end
    end

    // Codes, sampled on the falling edge away from every input change
    always @(negedge clk) begin
        if (known({q, m, done, men})) begin
            if (!done) check(q === {t, 1'b0}, $sformatf("q = %0d before done, t = %0d", q, t));
            else       check(q === m, $sformatf("q = %0d and m = %0d after done", q, m));
            if (!done && !men) check(m === {t, 1'b0}, $sformatf("m = %0d with the master off, t = %0d", m, t));
        end
    end

    // -------------------------------------------------------------------------
    // Register clock edges
    // -------------------------------------------------------------------------

    int register_edges = 0;

`ifdef GATE_LEVEL
    `include "register_clocks.svh"
`else
    always @(posedge dut.gated_clock) register_edges++;
`endif

    // -------------------------------------------------------------------------
    // Steps
    // -------------------------------------------------------------------------

    // Inputs move a few ns after a rising clock edge, or at once where the
    // point is an asynchronous edge.
    task automatic after_edge();
        @(posedge clk);
        #7;
    endtask

    task automatic hold_on(input realtime duration);
        #(duration);
    endtask

    task automatic check_static(input string where);
        check(known({q, m, mrst, men, strobe, done, sat}),
              $sformatf("%s: unknown output (q m mrst men strobe done sat = %b)", where, {q, m, mrst, men, strobe, done, sat}));
        check(q === {t, 1'b0}, $sformatf("%s: q = %0d, t = %0d", where, q, t));
        check(m === {t, 1'b0}, $sformatf("%s: m = %0d, t = %0d", where, m, t));
        check(mrst === 1'b1, $sformatf("%s: mrst = %b", where, mrst));
        check(men === 1'b0, $sformatf("%s: men = %b", where, men));
        check(strobe === 1'b0, $sformatf("%s: strobe = %b", where, strobe));
        check(done === 1'b0, $sformatf("%s: done = %b", where, done));
        check(sat === 1'b0, $sformatf("%s: sat = %b", where, sat));
    endtask

    // Waits for done from the event that started the run; returns the time
    // it took, or a negative time where done did not come within the limit.
    task automatic await_done(input realtime started, input realtime limit, output realtime took);
        took = -1.0;
        while (done !== 1'b1 && $realtime - started < limit) #1;
        if (done === 1'b1) took = $realtime - started;
        check(took >= 0.0, $sformatf("no done within %0.1f us", limit / 1000.0));
    endtask

    task automatic check_held(input logic [4:0] expected, input realtime took, input realtime stopped);
        int edges_before;

        if (took < 0.0) return;
        check(took - stopped < RUN_LIMIT, $sformatf("the run took %0.2f us", (took - stopped) / 1000.0));
        check(took - stopped > (RUN_CYCLES - 2) * PERIOD,
              $sformatf("the run took only %0.2f us", (took - stopped) / 1000.0));
        #(SKEW);
        check(q === expected, $sformatf("q = %0d, target %0d", q, expected));
        check(m === expected, $sformatf("m = %0d, target %0d", m, expected));
        check(sat === (expected == 5'd0 || expected == 5'd31), $sformatf("sat = %b for code %0d", sat, expected));
        check(men === 1'b0, "men stays on after done");
        check(mrst === 1'b1, "mrst stays open after done");
        check(strobe === 1'b0, "strobe stays high after done");

        edges_before = register_edges;
        #(HOLD_TIME);
        check(register_edges == edges_before,
              $sformatf("%0d register clock edges after done", register_edges - edges_before));
        check(done === 1'b1 && q === expected, "done or q moved while held");
    endtask

    // rst_n low, then a full run to the target from its rising edge
    task automatic run_to(input logic [4:0] goal, output realtime took);
        realtime started;

        after_edge();
        rst_n = 1'b0;
        #(SKEW);
        check_static("rst_n low");
        hold_on(4 * PERIOD);
        target  = goal;
        strobes = 0;
        rst_n   = 1'b1;
        started = $realtime;
        await_done(started, RUN_LIMIT, took);
        check(took < 0.0 || strobes == 5, $sformatf("%0d strobes in a run", strobes));
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    realtime took;
    realtime started;
    realtime longest = 0.0;
    int      men_rises = 0;

    always @(posedge men) men_rises++;

    initial begin : cases
        $timeformat(-9, 1, " ns", 12);

        // reset with the bias not ready
        hold_on(10 * PERIOD + 7);
        check_static("reset");

        // bias ready late
        phase = "ready late";
        after_edge();
        rst_n = 1'b1;
        men_rises = 0;
        hold_on(10000.0);
        check_static("ready low");
        check(men_rises == 0, "the master was powered before ready");
        target = 5'd13;
        ready = 1'b1;
        started = $realtime;
        await_done(started, RUN_LIMIT, took);
        check_held(5'd13, took, 0.0);

        // every target
        for (int code = 0; code < 32; code++) begin
            phase = $sformatf("target %0d", code);
            t = 4'(code * 7 + 3);
            run_to(5'(code), took);
            if (took > longest) longest = took;
            check_held(5'(code), took, 0.0);
        end

        // rst_n pulsed in a settling wait, then while strobe is high
        phase = "rst_n mid-run";
        t = 4'd5;
        run_to_start(5'd9);
        hold_on(10000.0);
        rst_n = 1'b0;
        #(SKEW);
        check_static("rst_n pulsed");
        hold_on(100.0);
        run_to(5'd22, took);
        check_held(5'd22, took, 0.0);

        phase = "rst_n with strobe high";
        run_to_start(5'd17);
        repeat (3) @(posedge strobe);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #(SKEW);
        check_static("rst_n at strobe");
        hold_on(100.0);
        run_to(5'd10, took);
        check_held(5'd10, took, 0.0);

        // clock stopped low, then high in an integration
        phase = "clock stopped low";
        run_to_start(5'd19);
        started = $realtime;
        hold_on(7000.0);
        stop_clock(1'b0, 5000.0);
        await_done(started, RUN_LIMIT + 5000.0, took);
        check_held(5'd19, took, 5000.0);

        phase = "clock stopped high";
        run_to_start(5'd12);
        started = $realtime;
        repeat (2) @(negedge mrst);
        @(posedge clk);
        #(PERIOD / 4);
        stop_clock(1'b1, 3000.0);
        await_done(started, RUN_LIMIT + 3000.0, took);
        check_held(5'd12, took, 3000.0);

        // bias ready falling in a run, and after one
        phase = "ready falling mid-run";
        t = 4'd11;
        run_to_start(5'd27);
        hold_on(12000.0);
        ready = 1'b0;
        #(SKEW);
        check_static("ready fell");
        men_rises = 0;
        hold_on(2000.0);
        check_static("ready low");
        check(men_rises == 0, "the master was powered with ready low");
        ready = 1'b1;
        started = $realtime;
        await_done(started, RUN_LIMIT, took);
        check_held(5'd27, took, 0.0);

        phase = "ready falling after done";
        ready = 1'b0;
        #(SKEW);
        check_static("ready fell after done");
        hold_on(1000.0);
        target = 5'd2;
        ready = 1'b1;
        started = $realtime;
        await_done(started, RUN_LIMIT, took);
        check_held(5'd2, took, 0.0);

        // static mode during a run, and after one
        phase = "auto low mid-run";
        run_to_start(5'd6);
        hold_on(9000.0);
        auto = 1'b0;
        #(SKEW);
        check_static("auto fell");
        hold_on(1000.0);
        t = 4'd14;
        #(SKEW);
        check_static("static, t moved");
        men_rises = 0;
        hold_on(2000.0);
        check(men_rises == 0, "the master was powered in static mode");
        auto = 1'b1;
        started = $realtime;
        await_done(started, RUN_LIMIT, took);
        check_held(5'd6, took, 0.0);

        phase = "auto low after done";
        auto = 1'b0;
        #(SKEW);
        check_static("auto fell after done");
        t = 4'd1;
        #(SKEW);
        check_static("static after done, t moved");
        hold_on(2000.0);
        check_static("static after done");
        target = 5'd31;
        auto = 1'b1;
        started = $realtime;
        await_done(started, RUN_LIMIT, took);
        check_held(5'd31, took, 0.0);

        // a long hold after the last run
        phase = "long hold";
        begin : long_hold
            int edges_before;
            edges_before = register_edges;
            hold_on(50000.0);
            check(register_edges == edges_before,
                  $sformatf("%0d register clock edges in the long hold", register_edges - edges_before));
            check(done === 1'b1 && q === 5'd31, "the held code moved");
        end

        $display("longest run %0.2f us from rst_n", longest / 1000.0);
        $display("tuner_failures = %0d", failures);
        $finish;
    end

    // rst_n low, then released with the target set; returns at the release
    task automatic run_to_start(input logic [4:0] goal);
        after_edge();
        rst_n = 1'b0;
        hold_on(4 * PERIOD);
        target  = goal;
        strobes = 0;
        rst_n   = 1'b1;
    endtask

    task automatic stop_clock(input logic level, input realtime duration);
        logic [4:0] m_before;
        logic       mrst_before;
        logic       strobe_before;

        wait (clk === level);
        #1;
        clock_running = 1'b0;
        m_before      = m;
        mrst_before   = mrst;
        strobe_before = strobe;
        hold_on(duration);
        check(done === 1'b0, "done rose with the clock stopped");
        check(m === m_before && mrst === mrst_before && strobe === strobe_before,
              "outputs moved with the clock stopped");
        clock_running = 1'b1;
        stall_end     = $realtime;
    endtask

    // -------------------------------------------------------------------------
    // Watchdog
    // -------------------------------------------------------------------------

    initial begin
        #(20_000_000.0);
        failures++;
        $display("FAIL: the testbench did not end within 20 ms");
        $display("tuner_failures = %0d", failures);
        $finish;
    end

endmodule
