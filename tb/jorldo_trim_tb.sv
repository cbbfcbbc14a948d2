// jorldo_cal against a measured plant

`timescale 1ns / 1ps

module jorldo_trim_tb;

    localparam real PERIOD     = 100.0;
    localparam real BOOT_NS    = 3000.0;
    localparam int  DONE_LIMIT = 400;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       boot = 1'b0;
    logic       dout = 1'b0;
    logic [4:0] trim;
    logic       swap;
    logic       strobe;
    logic       cmp_en;
    logic       done;

    jorldo_cal dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // Plant: VOUT - VREF at each code, then the comparator trip points
    // A trip is the VOUT - VREF at which the comparator's decision changes, one for each swap state.
    real level[32];
    real trip;
    real trip_swapped;

    task automatic read_plant();
        string path;
        int    file;
        int    found;

        if (!$value$plusargs("plant=%s", path)) begin
            $display("error: no +plant=FILE given");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $finish;
        end
        for (int code = 0; code < 32; code++) begin
            found = $fscanf(file, "%f", level[code]);
            if (found != 1) begin
                $display("error: %s holds no level for code %0d", path, code);
                $finish;
            end
        end
        if ($fscanf(file, "%f", trip) != 1 || $fscanf(file, "%f", trip_swapped) != 1) begin
            $display("error: %s holds no comparator trip points", path);
            $finish;
        end
        $fclose(file);
    endtask

    // Comparator with its latch
    // Swap low puts VOUT on the positive input, so dout rises as VOUT - VREF passes trip.
    // Swap high puts VREF there, so dout falls as VOUT - VREF passes trip_swapped.
    always @(posedge strobe) begin
        #2;
        if (swap)
            dout = (level[trim] < trip_swapped);
        else
            dout = (level[trim] > trip);
    end

    // Result of each search, read as its last bit is decided
    int first_search = -1;
    int second_search = -1;

    always @(negedge clk)
        if (dut.strobe && dut.trial == 5'b00001) begin
            if (dut.swap)
                second_search = dut.decided;
            else
                first_search = dut.decided;
        end

    initial begin
        int cycles;

        read_plant();
        $display("plant read, code 16 at %0.3f mV, trips %0.3f and %0.3f mV",
                 level[16] * 1e3, trip * 1e3, trip_swapped * 1e3);

        // Start from shutdown
        repeat (5) @(posedge clk);
        #37;

        // Wake up with a boot pulse
        en = 1'b1;
        boot = 1'b1;
        #(BOOT_NS);
        boot = 1'b0;

        // Wait for done
        cycles = 0;
        while (!done && cycles < DONE_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        #1;

        if (done !== 1'b1) begin
            $display("error: no done within %0d cycles after boot", DONE_LIMIT);
            $finish;
        end
        $display("done after %0d cycles", cycles);
        $display("first_search_code = %0d", first_search);
        $display("second_search_code = %0d", second_search);
        $display("final_code = %0d", trim);
        $finish;
    end

endmodule
