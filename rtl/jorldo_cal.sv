// jorldo offset calibration

`timescale 1ns / 1ps

module jorldo_cal #(
    parameter int BOOT_TIMEOUT = 100,
    parameter int START_WAIT   = 20,
    parameter int SETTLE       = 10
) (
    input  logic       clk,
    input  logic       en,
    input  logic       boot,
    input  logic       dout,
    output logic [4:0] trim,
    output logic       swap,
    output logic       strobe,
    output logic       cmp_en,
    output logic       done
);

    localparam logic [4:0] MID_CODE = 5'd16;
    localparam int LONGEST = (BOOT_TIMEOUT > START_WAIT)
                             ? ((BOOT_TIMEOUT > SETTLE) ? BOOT_TIMEOUT : SETTLE)
                             : ((START_WAIT > SETTLE) ? START_WAIT : SETTLE);
    localparam int COUNT_BITS = $clog2(LONGEST + 1);

    typedef enum logic [2:0] {
        WAIT_BOOT,
        WAIT_START,
        WAIT_SETTLE,
        SAMPLE,
        FINISHED
    } state_t;

    // Reset synchroniser
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge en) begin
        if (!en)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // Boot synchroniser
    // Both flops reset to 1 so that boot reads active until the real level
    // has passed through, otherwise calibration starts inside the boot pulse.
    logic [1:0] boot_pipe;
    logic       boot_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            boot_pipe <= 2'b11;
        else
            boot_pipe <= {boot_pipe[0], boot};
    end

    assign boot_sync = boot_pipe[1];

    // Decision of the bit under test
    state_t                  state;
    logic [COUNT_BITS - 1:0] count;
    logic [4:0]              trial;
    logic [4:0]              first_code;
    logic                    keep;
    logic [4:0]              decided;
    logic [5:0]              code_sum;

    assign keep     = swap ? dout : !dout;
    assign decided  = keep ? trim : (trim & ~trial);
    assign code_sum = {1'b0, first_code} + {1'b0, decided} + 6'd1;

    // Sequencer
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= WAIT_BOOT;
            count      <= '0;
            trial      <= 5'b10000;
            first_code <= '0;
            trim       <= MID_CODE;
            swap       <= 1'b0;
            strobe     <= 1'b0;
            cmp_en     <= 1'b0;
            done       <= 1'b0;
        end else begin
            case (state)
                // Wait for boot low or the timeout
                WAIT_BOOT: begin
                    if (!boot_sync || count == COUNT_BITS'(BOOT_TIMEOUT - 1)) begin
                        state <= WAIT_START;
                        count <= COUNT_BITS'(START_WAIT - 1);
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // Let the outer loop settle at mid-scale
                WAIT_START: begin
                    if (count == '0) begin
                        state  <= WAIT_SETTLE;
                        count  <= COUNT_BITS'(SETTLE - 1);
                        trial  <= 5'b10000;
                        trim   <= MID_CODE;
                        cmp_en <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                // Hold the trial code, then fire the comparator
                WAIT_SETTLE: begin
                    if (count == '0) begin
                        state  <= SAMPLE;
                        strobe <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                // Take the latched decision as the strobe ends
                SAMPLE: begin
                    strobe <= 1'b0;
                    count  <= COUNT_BITS'(SETTLE - 1);
                    if (trial != 5'b00001) begin
                        state <= WAIT_SETTLE;
                        trial <= trial >> 1;
                        trim  <= decided | (trial >> 1);
                    end else if (!swap) begin
                        state      <= WAIT_SETTLE;
                        first_code <= decided;
                        trial      <= 5'b10000;
                        trim       <= MID_CODE;
                        swap       <= 1'b1;
                    end else begin
                        state  <= FINISHED;
                        trim   <= code_sum[5:1];
                        swap   <= 1'b0;
                        cmp_en <= 1'b0;
                        done   <= 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
