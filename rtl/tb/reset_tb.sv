`timescale 1ns / 1ps

// Reset test of gain_ctrl: power-up in reset with the clock stopped, then seeded random chirps, gaps and resets
module reset_tb;

    // the flow's own parameters: 300 periods of some 850 clocks give every kind of gap dozens of times
    parameter int SETTLE  = 5;
    parameter int GAP_MIN = 200;
    parameter int GAP_MAX = 1000;
    parameter int PERIODS = 300;
    parameter int SEED    = 16;

    localparam int TAKE = GAP_MIN - SETTLE - 2;

    // Outputs are sampled 1 ns after each rising edge and on a 3 ns grid at half nanoseconds. Every
    // input, rst_n included, moves on whole nanoseconds, so no sample races an input or an edge.
    localparam real GRID = 3.0;

    logic clk, rst_n, gain_req, chirp_gap;
    logic glo, ready, late;

    gain_ctrl #(.SETTLE(SETTLE), .GAP_MIN(GAP_MIN), .GAP_MAX(GAP_MAX)) dut (.*);

    int unknown, wrong, samples, stopped, rule_misses;
    int cycles, resets, short_gaps, minimum_gaps, idle_gaps;
    bit armed, clock_stopped;
    integer seed;

    // Reference model of the rule, one step per rising edge. m_last_gap is held at 1 until the
    // synchroniser lets go, so a chirp running at reset's release, or starting before ready first
    // rises, sets late (notes, late after reset's release).
    int   m_sync, m_gap, m_since;
    logic m_req1, m_req2, m_last_gap, m_glo, m_ready, m_late;

    function automatic void model_reset();
        m_sync     = 0;
        m_req1     = 1'b0;
        m_req2     = 1'b0;
        m_last_gap = 1'b1;
        m_gap      = GAP_MAX + 1;
        m_since    = 0;
        m_glo      = 1'b0;
        m_ready    = 1'b0;
        m_late     = 1'b0;
    endfunction

    function automatic void model_edge();
        bit take, chirp_start;

        if (rst_n !== 1'b1) return;
        if (m_sync < 2) begin
            m_sync++;
            return;
        end

        take        = m_req2 != m_glo && chirp_gap && (m_gap < TAKE || m_gap > GAP_MAX);
        chirp_start = m_last_gap && !chirp_gap;

        if (chirp_start && (!m_ready || m_gap < GAP_MIN)) m_late = 1'b1;
        if (take) begin
            m_glo   = m_req2;
            m_since = 0;
        end else begin
            m_since++;
        end
        m_ready = m_since >= SETTLE;

        m_gap      = chirp_gap ? m_gap + 1 : 0;
        m_last_gap = chirp_gap;
        m_req2     = m_req1;
        m_req1     = gain_req;
    endfunction

    // figures
    task automatic finish(input bit failed);
        $display("unknown = %0d", unknown);
        $display("wrong = %0d", wrong);
        $display("samples = %0d", samples);
        $display("stopped = %0d", stopped);
        $display("rule_misses = %0d", rule_misses);
        $display("cycles = %0d", cycles);
        $display("resets = %0d", resets);
        $display("short_gaps = %0d", short_gaps);
        $display("minimum_gaps = %0d", minimum_gaps);
        $display("idle_gaps = %0d", idle_gaps);
        if (failed || wrong != 0 || rule_misses != 0)
            $fatal(1, "reset_tb: failed");
        $finish;
    endtask

    task automatic sample(input string where);
        if (!armed) return;
        samples++;
        if (rst_n === 1'b0 && clock_stopped) stopped++;

        // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known
        if ((^{glo, ready, late}) === 1'bx) begin
            unknown++;
            $display("reset_tb: %s at %.1f ns, glo %b ready %b late %b unknown", where, $realtime, glo, ready, late);
            finish(1);
        end

        // an X has stopped the test above, so wrong counts outputs at 1
        if (rst_n === 1'b0 && {glo, ready, late} != 3'b000) begin
            if (wrong < 10)
                $display("reset_tb: %s at %.1f ns in reset, glo %b ready %b late %b", where, $realtime, glo, ready, late);
            wrong++;
        end

        if ({glo, ready, late} != {m_glo, m_ready, m_late}) begin
            if (rule_misses < 10)
                $display("reset_tb: %s at %.1f ns, glo %b ready %b late %b where the rule gives %b %b %b",
                         where, $realtime, glo, ready, late, m_glo, m_ready, m_late);
            rule_misses++;
        end
    endtask

    initial begin
        #0.5;
        forever begin
            sample("grid");
            #GRID;
        end
    end

    // stimulus
    function automatic int pick(input int low, input int high);
        return low + int'($urandom(seed) % (high - low + 1));
    endfunction

    function automatic void set_rst_n(input logic value);
        if (value === 1'b0 && rst_n !== 1'b0) begin
            model_reset();
            resets++;
        end
        rst_n = value;
    endfunction

    // one clock: rise, sample, then the next inputs 2 ns after the edge
    task automatic tick(input logic next_gap, input logic next_req, input logic next_rst_n);
        clk = 1'b1;
        model_edge();
        cycles++;
        #1 sample("edge");
        #1;
        chirp_gap = next_gap;
        gain_req  = next_req;
        set_rst_n(next_rst_n);
        #0.5 clk = 1'b0;
        #2.5;
    endtask

    // reset with the clock held low, then a few clocks in reset with random inputs
    task automatic stopped_reset();
        clock_stopped = 1'b1;
        #2 set_rst_n(1'b0);
        #(pick(12, 40));
        clock_stopped = 1'b0;
        #3;
        repeat (pick(1, 8)) tick(1'($urandom(seed)), 1'($urandom(seed)), 1'b0);
    endtask

    task automatic running_reset();
        repeat (pick(1, 8)) tick(1'($urandom(seed)), 1'($urandom(seed)), 1'b0);
    endtask

    // one chirp, then one gap, with up to two request changes and perhaps a reset
    task automatic period();
        int chirp, gap, kind, length, at[4], reset_at;
        logic req;

        chirp = pick(40, 400);
        kind  = pick(0, 9);
        if (kind == 0) begin
            gap = pick(1, GAP_MIN - 1);
            short_gaps++;
        end else if (kind <= 2) begin
            gap = GAP_MIN;
            minimum_gaps++;
        end else if (kind <= 6) begin
            gap = pick(GAP_MIN + 1, GAP_MAX);
        end else begin
            gap = pick(GAP_MAX + 1, GAP_MAX + 400);
            idle_gaps++;
        end
        length = chirp + gap;

        // request changes: in the chirp, in the gap, about the window's end, or a pulse that returns before the gap
        at = '{-1, -1, -1, -1};
        for (int n = 0; n < 2; n++)
            case (pick(0, 5))
                0: at[n] = pick(0, chirp - 1);
                1: at[n] = chirp + pick(0, gap - 1);
                2: at[n] = chirp + pick(0, TAKE + 4);
                3: at[n] = chirp + TAKE + pick(-6, 2);
                4: begin
                    at[n]     = pick(0, chirp - 20);
                    at[n + 2] = at[n] + pick(1, 15);
                end
                default: ;
            endcase

        reset_at = pick(0, 7) == 0 ? pick(0, length - 1) : -1;

        req = gain_req;
        for (int i = 0; i < length; i++) begin
            if (i == reset_at) begin
                if (pick(0, 1) == 0) stopped_reset();
                else running_reset();
            end
            foreach (at[n]) if (i == at[n]) req = !req;
            tick(i + 1 >= chirp && i + 1 < length, req, 1'b1);
        end
    endtask

    initial begin
        seed = SEED;
        void'($value$plusargs("seed=%d", seed));

        // power-up: every input unknown, then reset asserted with the clock stopped
        {clk, rst_n, gain_req, chirp_gap} = 4'bxxxx;
        #20;
        armed = 1'b1;
        clock_stopped = 1'b1;
        set_rst_n(1'b0);
        #40;

        // the clock runs in reset with random inputs, then reset is released in a gap that outlasts ready
        clk = 1'b0;
        clock_stopped = 1'b0;
        #5;
        repeat (20) tick(1'($urandom(seed)), 1'($urandom(seed)), 1'b0);
        repeat (SETTLE + 8) tick(1'b1, gain_req, 1'b1);

        repeat (PERIODS) period();
        finish(0);
    end

endmodule
