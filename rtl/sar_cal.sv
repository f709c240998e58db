// Successive-approximation search for the 6-bit tune code of the replica transconductor.
// After reset we hold code 32 for WAIT cycles while the bias lines and the common-mode loops
// come up from power-up (within 5 mV 5.8 us after the supplies arrive at slow, so a release as
// they arrive leaves 4 us before the first window), then try each bit from
// the MSB down (SETTLE cycles of preload, one period of integration reversed at the falling
// edge, one cycle on hold for the compare), keeping the largest code whose gm is below the
// target. Once done, hold stays high and park rises half a cycle later to power the replica
// down, and ovr_en bypasses the search with the replica parked the same way.
module sar_cal #(
    parameter int WAIT   = 35,
    parameter int SETTLE = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ovr_en,
    input  logic [5:0] ovr_code,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       done,
    output logic       run,
    output logic       drive,
    output logic       flip,
    output logic       hold,
    output logic       latch,
    output logic       park
);

    localparam int LONGEST    = (WAIT > SETTLE) ? WAIT : SETTLE;
    localparam int COUNT_BITS = $clog2(LONGEST + 1);

    typedef enum logic [2:0] {
        S_WAIT,
        S_SETTLE,
        S_INTEGRATE,
        S_COMPARE,
        S_DONE
    } state_t;

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [2:0]            bit_index;
    logic [5:0]            trial;
    logic                  finished;
    logic [1:0]            reset_sync;
    logic                  rst_sync_n;
    logic                  restart_n;
    logic                  holding;
    logic                  parked;

    // Reset synchroniser
    // The static override restarts the search through the same synchroniser, so leaving
    // the override is timed like a reset release.
    assign restart_n = rst_n & ~ovr_en;

    always_ff @(posedge clk or negedge restart_n) begin
        if (!restart_n) reset_sync <= 2'b00;
        else            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_sync_n = reset_sync[1];

    // Search sequence
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state     <= S_WAIT;
            count     <= '0;
            bit_index <= 3'd5;
            trial     <= 6'd0;
            finished  <= 1'b0;
            run       <= 1'b0;
            drive     <= 1'b0;
            holding   <= 1'b0;
        end else begin
            case (state)
                // The code stays at 0 through reset, like every other output, and the
                // first cycle here loads 32. Counting to WAIT then gives WAIT cycles at 32.
                S_WAIT: begin
                    trial <= 6'b100000;
                    if (count == COUNT_BITS'(WAIT)) begin
                        count <= '0;
                        state <= S_SETTLE;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                S_SETTLE: begin
                    if (count == COUNT_BITS'(SETTLE - 1)) begin
                        count <= '0;
                        state <= S_INTEGRATE;
                        run   <= 1'b1;
                        drive <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // Hold rises from the same register bank and edge as run did, so the
                // window is one clock period with no path difference.
                S_INTEGRATE: begin
                    state   <= S_COMPARE;
                    drive   <= 1'b0;
                    holding <= 1'b1;
                end

                // After the last bit hold stays high, so C_int is already off the replica's
                // outputs when park joins them.
                S_COMPARE: begin
                    run     <= 1'b0;
                    holding <= bit_index == 3'd0;
                    if (cmp) trial[bit_index] <= 1'b0;
                    if (bit_index == 3'd0) begin
                        finished <= 1'b1;
                        state    <= S_DONE;
                    end else begin
                        trial[bit_index - 3'd1] <= 1'b1;
                        bit_index <= bit_index - 3'd1;
                        state     <= S_SETTLE;
                    end
                end

                S_DONE: state <= S_DONE;

                default: state <= S_DONE;
            endcase
        end
    end

    // Mid-cycle phases
    // flip reverses the replica halfway through the window. latch waits half a cycle
    // after hold so that C_int has reached the comparator before it decides. park rises
    // half a cycle after done, when hold has been high for a cycle and a half.
    always_ff @(negedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            flip   <= 1'b0;
            latch  <= 1'b0;
            parked <= 1'b0;
        end else begin
            flip   <= state == S_INTEGRATE;
            latch  <= state == S_COMPARE;
            parked <= finished;
        end
    end

    // Override
    // ovr_en holds the search in reset, so it raises hold and park itself. Under ovr_en and
    // at a reset, hold and park change together, so the joined outputs can reach the preload
    // taps for the skew of their buffers. We accept that for a static input and a reset,
    // which the bias wait follows.
    assign code = ovr_en ? ovr_code : trial;
    assign done = ovr_en | finished;
    assign hold = ovr_en | holding;
    assign park = ovr_en | parked;

endmodule
