// jorldo_cal testbench with a behavioural plant

`timescale 1ns / 1ps

module jorldo_cal_tb;

    localparam real PERIOD       = 100.0;
    localparam real VREF         = 1.2;
    localparam real STEP         = 2.2e-3;
    localparam int  BOOT_TIMEOUT = 100;
    localparam int  START_WAIT   = 20;
    localparam int  SETTLE       = 10;
    localparam int  DONE_LIMIT   = 400;
    localparam real BOOT_STUCK   = -1.0;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       boot = 1'b0;
    logic       dout;
    logic [4:0] trim;
    logic       swap;
    logic       strobe;
    logic       cmp_en;
    logic       done;

    jorldo_cal #(
        .BOOT_TIMEOUT(BOOT_TIMEOUT),
        .START_WAIT  (START_WAIT),
        .SETTLE      (SETTLE)
    ) dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // Plant state
    real ideal_code;
    real offset_lsb;
    real vout;

    assign vout = VREF + (real'(trim) - ideal_code) * STEP;

    // Comparator with its SR latch
    // The offset is referred to the first input, which is VOUT while swap is low.
    always @(posedge strobe) begin
        #2;
        if (swap)
            dout = (VREF + offset_lsb * STEP > vout);
        else
            dout = (vout + offset_lsb * STEP > VREF);
    end

    // Case monitors
    realtime t_en;
    realtime t_boot_fall;
    realtime t_strobe_rise;
    realtime t_first_strobe;
    realtime t_trim_change;
    int      strobes;
    int      case_errors;
    bit      armed;
    bit      boot_stuck;

    always @(trim or swap) t_trim_change = $realtime;

    always @(posedge strobe) if (armed) begin
        strobes++;
        t_strobe_rise = $realtime;
        if (strobes == 1)
            t_first_strobe = $realtime;
        if (boot && !boot_stuck) begin
            $display("  error: strobe at %0.1f ns while boot is high", $realtime);
            case_errors++;
        end
        if (!cmp_en) begin
            $display("  error: strobe at %0.1f ns while cmp_en is low", $realtime);
            case_errors++;
        end
        if ($realtime - t_trim_change < SETTLE * PERIOD - 1.0) begin
            $display("  error: strobe at %0.1f ns only %0.1f ns after the trial code changed",
                     $realtime, $realtime - t_trim_change);
            case_errors++;
        end
    end

    always @(negedge strobe) if (armed) begin
        if ($realtime - t_strobe_rise > PERIOD + 1.0 || $realtime - t_strobe_rise < PERIOD - 1.0) begin
            $display("  error: strobe lasted %0.1f ns", $realtime - t_strobe_rise);
            case_errors++;
        end
    end

    always @(negedge boot) t_boot_fall = $realtime;

    // Expected result of the two searches
    function automatic int search_result(real threshold);
        int code = 0;
        for (int candidate = 0; candidate < 32; candidate++)
            if (real'(candidate) < threshold)
                code = candidate;
        return code;
    endfunction

    function automatic int expected_code(real ideal, real offset);
        int first  = search_result(ideal - offset);
        int second = search_result(ideal + offset);
        return (first + second + 1) >> 1;
    endfunction

    // Counters
    int failures = 0;
    int cases = 0;

    // Run one calibration from EN
    // boot_ns is the boot pulse length, 0 for boot stuck low and BOOT_STUCK for stuck high.
    // toggle_ns, when above zero, drops EN for 1 us that long after an earlier rise.
    task automatic run_case(string name, real ideal, real offset, real boot_ns, real toggle_ns = 0.0);
        int  expected;
        int  cycles;
        real error_lsb;
        real earliest;

        cases++;
        case_errors = 0;
        armed = 1'b0;
        boot_stuck = (boot_ns == BOOT_STUCK);
        $display("case %0d %s: ideal %0.2f, offset %0.2f LSB", cases, name, ideal, offset);

        // Start from shutdown
        en = 1'b0;
        boot = 1'b0;
        dout = 1'bx;
        ideal_code = ideal;
        offset_lsb = offset;
        repeat (5) @(posedge clk);
        #37;

        // Optional EN drop mid-run
        if (toggle_ns > 0.0) begin
            en = 1'b1;
            boot = 1'b1;
            #(boot_ns);
            boot = 1'b0;
            #(toggle_ns - boot_ns);
            $display("  EN low for 1 us at %0.1f us", toggle_ns / 1000.0);
            en = 1'b0;
            boot = 1'b0;
            #1000;
        end

        // Power up
        strobes = 0;
        armed = 1'b1;
        t_en = $realtime;
        t_boot_fall = $realtime;
        en = 1'b1;
        boot = (boot_ns != 0.0);
        fork
            if (boot_ns > 0.0) begin
                #(boot_ns);
                boot = 1'b0;
            end
        join_none

        // Wait for done
        cycles = 0;
        while (!done && cycles < DONE_LIMIT) begin
            @(posedge clk);
            cycles++;
        end
        #1;

        // Check the result
        expected = expected_code(ideal, offset);
        error_lsb = real'(trim) - ideal;
        if (!done) begin
            $display("  error: no done within %0d cycles", DONE_LIMIT);
            case_errors++;
        end else begin
            $display("  code %0d, expected %0d, EN to done %0d cycles (%0.2f us)",
                     trim, expected, cycles, ($realtime - t_en) / 1000.0);
        end
        if (trim !== 5'(expected)) begin
            $display("  error: code %0d differs from %0d", trim, expected);
            case_errors++;
        end
        if (error_lsb > 1.0 || error_lsb < -1.0) begin
            $display("  error: trimmed error %0.2f LSB exceeds 1 LSB", error_lsb);
            case_errors++;
        end
        if (strobes != 10) begin
            $display("  error: %0d strobes instead of 10", strobes);
            case_errors++;
        end

        // Check the start delay
        if (boot_stuck)
            earliest = t_en + (BOOT_TIMEOUT + START_WAIT + SETTLE) * PERIOD;
        else
            earliest = t_boot_fall + (START_WAIT + SETTLE) * PERIOD;
        if (strobes > 0 && t_first_strobe < earliest) begin
            $display("  error: first strobe at %0.1f ns, not before %0.1f ns expected",
                     t_first_strobe, earliest);
            case_errors++;
        end

        // Check the idle state after done
        repeat (20) @(posedge clk);
        #1;
        if (strobes != 10 || strobe !== 1'b0 || cmp_en !== 1'b0 || swap !== 1'b0
                || done !== 1'b1 || trim !== 5'(expected)) begin
            $display("  error: outputs moved after done (strobe %b, cmp_en %b, swap %b, done %b, trim %0d)",
                     strobe, cmp_en, swap, done, trim);
            case_errors++;
        end

        armed = 1'b0;
        if (case_errors > 0)
            failures++;
        $display("  %s", case_errors > 0 ? "FAIL" : "pass");
    endtask

    // Cases
    initial begin
        static int  bases[5] = '{2, 10, 16, 21, 29};
        static real fractions[2] = '{0.49, 0.99};
        static real offsets[2] = '{0.5, -0.5};

        foreach (bases[i])
            foreach (fractions[j])
                foreach (offsets[k])
                    run_case("quantisation", bases[i] + fractions[j], offsets[k], 2000.0);

        run_case("range bottom", 0.49, 0.5, 2000.0);
        run_case("range top", 31.99, 0.5, 2000.0);
        run_case("boot stuck high", 12.49, 0.5, BOOT_STUCK);
        run_case("boot stuck low", 20.99, -0.5, 0.0);
        run_case("boot 4 us", 7.49, -0.5, 4000.0);
        run_case("EN toggle", 18.99, 0.5, 2000.0, 8000.0);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
