// gain_ctrl: drives hacvar's GLO pin so that the gain only changes in the gap between radar chirps.
// The synchronised request is taken in the first TAKE cycles of a gap, or at once in an idle gap
// (one that has lasted longer than GAP_MAX), so that a change taken in time settles inside the
// shortest gap. ready rises once glo has held for SETTLE cycles, and late flags a chirp started
// while ready was low or after a gap shorter than GAP_MIN.
module gain_ctrl #(
    parameter int SETTLE  = 5,
    parameter int GAP_MIN = 200,
    parameter int GAP_MAX = 1000,
    parameter int TAKE    = GAP_MIN - SETTLE - 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic gain_req,
    input  logic chirp_gap,
    output logic glo,
    output logic ready,
    output logic late
);

    localparam int GAP_SAT   = GAP_MAX + 1;
    localparam int GAP_BITS  = $clog2(GAP_SAT + 1);
    localparam int HOLD_BITS = $clog2(SETTLE + 1);

    // reset: asserted at once, released through two stages
    logic [1:0] rst_sync;
    logic       rst_int_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign rst_int_n = rst_sync[1];

    // request synchroniser
    logic req_meta, req_sync;

    always_ff @(posedge clk or negedge rst_int_n)
        if (!rst_int_n) {req_sync, req_meta} <= 2'b00;
        else            {req_sync, req_meta} <= {req_meta, gain_req};

    // gap length, saturating; a reset counts as a long idle. gap_last leaves reset high, so that a chirp
    // that starts before ready first rises, or runs at reset's release, sets late.
    logic [GAP_BITS-1:0] gap_count;
    logic                gap_last;

    always_ff @(posedge clk or negedge rst_int_n)
        if (!rst_int_n) begin
            gap_count <= GAP_BITS'(GAP_SAT);
            gap_last  <= 1'b1;
        end else begin
            gap_last <= chirp_gap;
            if (!chirp_gap)
                gap_count <= '0;
            else if (gap_count != GAP_BITS'(GAP_SAT))
                gap_count <= gap_count + 1'b1;
        end

    logic in_window, idle, take, chirp_start;

    assign in_window   = chirp_gap && (gap_count < GAP_BITS'(TAKE));
    assign idle        = chirp_gap && (gap_count == GAP_BITS'(GAP_SAT));
    assign take        = (req_sync != glo) && (in_window || idle);
    assign chirp_start = gap_last && !chirp_gap;

    // glo and the settling count
    logic [HOLD_BITS-1:0] hold;

    always_ff @(posedge clk or negedge rst_int_n)
        if (!rst_int_n) begin
            glo   <= 1'b0;
            hold  <= '0;
            ready <= 1'b0;
        end else if (take) begin
            glo   <= req_sync;
            hold  <= '0;
            ready <= 1'b0;
        end else begin
            if (hold != HOLD_BITS'(SETTLE))
                hold <= hold + 1'b1;
            ready <= (hold >= HOLD_BITS'(SETTLE - 1));
        end

    // a broken contract stays flagged until reset
    always_ff @(posedge clk or negedge rst_int_n)
        if (!rst_int_n)
            late <= 1'b0;
        else if (chirp_start && (!ready || gap_count < GAP_BITS'(GAP_MIN)))
            late <= 1'b1;

endmodule
