// jorldo_cal reset test

`timescale 1ns / 1ps

module jorldo_cal_reset_tb;

    localparam real PERIOD = 100.0;
    localparam int  RUN_CYCLES = 300;

    logic       clk = 1'b0;
    logic       en;
    logic       boot;
    logic       dout;
    logic [4:0] trim;
    logic       swap;
    logic       strobe;
    logic       cmp_en;
    logic       done;

    jorldo_cal dut (.*);

    logic [8:0] outputs;
    logic [8:0] unknown_seen = '0;
    int         wrong_values = 0;

    assign outputs = {trim, swap, strobe, cmp_en, done};

    // Output names, by bit of outputs
    function automatic string output_name(int index);
        if (index >= 4)
            return $sformatf("trim[%0d]", index - 4);
        case (index)
            3:       return "swap";
            2:       return "strobe";
            1:       return "cmp_en";
            default: return "done";
        endcase
    endfunction

    // Record every unknown output bit
    task automatic check_known(string when);
        for (int index = 0; index < 9; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                if (!unknown_seen[index])
                    $display("  unknown %s = %b %s (%0.1f ns)", output_name(index), outputs[index],
                             when, $realtime);
                unknown_seen[index] = 1'b1;
            end
        end
    endtask

    // Compare with the reset state
    task automatic check_reset_values(string when);
        check_known(when);
        if (outputs !== {5'd16, 4'b0000}) begin
            $display("  wrong reset state %s: trim %0d swap %b strobe %b cmp_en %b done %b",
                     when, trim, swap, strobe, cmp_en, done);
            wrong_values++;
        end
    endtask

    // Sequence
    initial begin
        // Hold EN low with the other inputs unknown
        $display("EN low, boot and dout unknown, no clock yet");
        en = 1'b0;
        boot = 1'bx;
        dout = 1'bx;
        #10;
        check_reset_values("before the first clock");

        // Clock with EN still low
        $display("EN low, 8 clock cycles");
        repeat (8) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            check_reset_values("while EN is low");
        end

        // Release between clock edges and run to the end
        $display("EN high, boot low after 2 us, %0d clock cycles", RUN_CYCLES);
        #13;
        en = 1'b1;
        boot = 1'b1;
        dout = 1'b0;
        fork
            forever begin
                #(PERIOD / 2) clk = 1'b1;
                #(PERIOD / 2) clk = 1'b0;
            end
            #2000 boot = 1'b0;
        join_none
        repeat (RUN_CYCLES) begin
            @(negedge clk);
            check_known("after release");
            dout = !dout;
        end
        $display("  done %b, trim %0d", done, trim);

        // Drop EN between clock edges
        $display("EN low mid-cycle, before the next clock edge");
        #27 en = 1'b0;
        #1;
        check_reset_values("right after EN fell");
        disable fork;

        $display("wrong_reset_states = %0d", wrong_values);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $display("reset test finished");
        $finish;
    end

endmodule
