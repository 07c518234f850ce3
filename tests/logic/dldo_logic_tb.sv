// Controller testbench

`timescale 1ns / 1ps
`default_nettype wire

module dldo_logic_tb;

    // Bench timing, ns
    localparam real CLKR_DELAY = 3.0;
    localparam real DECISION_DELAY = 0.8;
    localparam real TAP_SETTLING = 180.0;
    localparam real STARTUP_LIMIT = 3000.0;

    // Divider thresholds of VIN, V
    real falling [0:3];
    real rising  [0:3];

    initial begin
        falling[0] = 1.675;
        falling[1] = 1.720;
        falling[2] = 1.780;
        falling[3] = 1.855;
        for (int j = 0; j < 4; j++) rising[j] = falling[j] + 0.010;
    end

    logic CLK = 1'b0;
    logic SLOW = 1'b1;
    logic RST_N = 1'b1;
    logic UP = 1'b0;
    logic UPB = 1'b1;
    logic VHI = 1'b0;
    wire        CLKC, CLKR, CLKV, GAUX, GAUXF;
    wire [31:0] G;
    wire [1:0]  GF;
    wire [7:0]  TAP_N;
    wire [3:0]  RANGE_N;

    dldo_logic dut (.CLK(CLK), .SLOW(SLOW), .RST_N(RST_N), .CLKC(CLKC), .CLKR(CLKR),
                    .UP(UP), .UPB(UPB), .G(G), .GF(GF), .GAUX(GAUX), .GAUXF(GAUXF),
                    .CLKV(CLKV), .VHI(VHI), .TAP_N(TAP_N), .RANGE_N(RANGE_N));

    always #5 CLK = ~CLK;

    assign #(CLKR_DELAY) CLKR = CLKC;

    // Results
    int    seed = 7;
    int    passed = 0;
    int    failed = 0;
    int    case_errors = 0;
    string case_name = "";
    string case_message = "";

    function automatic int draw(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    task automatic begin_case(input string name);
        case_name = name;
        case_errors = 0;
        case_message = "";
    endtask

    task automatic error(input string message);
        if (case_errors == 0) case_message = $sformatf("%s at %0.1f ns", message, $realtime);
        case_errors++;
    endtask

    task automatic end_case();
        if (case_errors == 0) begin
            passed++;
            $display("PASS %s", case_name);
        end else begin
            failed++;
            $display("FAIL %s: %s (%0d errors)", case_name, case_message, case_errors);
        end
        case_name = "";
    endtask

    // Array level in quarter units, read from the gates
    function automatic int units_on(input logic [31:0] gates);
        int count = 0;
        for (int i = 0; i < 32; i++) if (gates[i] === 1'b0) count++;
        return count;
    endfunction

    function automatic int level_of(input logic [31:0] gates, input logic [1:0] fine_gates);
        return 4 * units_on(gates) + (fine_gates[1] === 1'b0 ? 2 : 0) + (fine_gates[0] === 1'b0 ? 1 : 0);
    endfunction

    // Count the runs of on units, 0 for a full or an empty ring
    function automatic int runs_of(input logic [31:0] gates);
        int count = 0;
        for (int i = 0; i < 32; i++)
            if (gates[i] === 1'b0 && gates[(i + 31) % 32] === 1'b1) count++;
        return count;
    endfunction

    function automatic bit known(input logic [63:0] value);
        return ^value !== 1'bx;
    endfunction

    // Decision source
    // DRIVE_RANDOM draws UP with probability up_percent, DRIVE_LOOP
    // closes the loop on the array level around target, DRIVE_HOLD repeats
    // held_up.
    localparam int DRIVE_RANDOM = 0;
    localparam int DRIVE_LOOP = 1;
    localparam int DRIVE_HOLD = 2;

    int   drive = DRIVE_RANDOM;
    int   up_percent = 50;
    int   target = 0;
    logic held_up = 1'b1;
    int   decisions = 0;
    int   level_at_decision = 0;

    always @(posedge CLKC) begin
        #(DECISION_DELAY);
        level_at_decision = level_of(G, GF);
        case (drive)
            DRIVE_RANDOM: UP = draw(100) < up_percent;
            DRIVE_LOOP:   UP = level_at_decision <= target;
            default:      UP = held_up;
        endcase
        UPB = ~UP;
        decisions++;
    end

    // Speed of each decision
    // SLOW is taken when the loop clock falls and applies from the next
    // decision. The first decision after reset is a fast one.
    realtime last_clkc = -1.0;
    bit      loop_started = 1'b0;
    bit      slow_mode = 1'b0;
    bit      decision_slow = 1'b0;
    bit      check_spacing = 1'b1;

    always @(posedge CLKC) begin
        realtime spacing;
        spacing = $realtime - last_clkc;
        if (check_spacing && loop_started) begin
            if (!slow_mode && (spacing < 9.9 || spacing > 10.1))
                error($sformatf("fast loop clock %0.1f ns after the last", spacing));
            if (slow_mode && decision_slow && (spacing < 99.9 || spacing > 100.1))
                error($sformatf("slow loop clock %0.1f ns after the last", spacing));
        end
        decision_slow = slow_mode;
        last_clkc = $realtime;
        if (RST_N) loop_started = 1'b1;
    end

    always @(negedge CLKC) if (RST_N) slow_mode = SLOW;

    always @(negedge RST_N) begin
        loop_started = 1'b0;
        slow_mode = 1'b0;
        decision_slow = 1'b0;
    end

    function automatic bit fast_decision();
        return !decision_slow;
    endfunction

    // Reference model of the ring, the fine count and the marker
    bit   check_loop = 1'b0;
    int   model_count = 0;
    int   model_tail = 0;
    int   model_fine = 0;
    int   model_marker = 0;
    bit   model_turned = 1'b0;

    task automatic model_reset();
        model_count = 0;
        model_tail = 0;
        model_fine = 0;
        model_marker = 0;
        model_turned = 1'b0;
    endtask

    // One ring step; the marker advances at every step on a full or an empty ring
    task automatic model_ring_step(input bit up);
        bit ends;
        ends = model_count == 0 || model_count == 32;
        if (up && model_count < 32) begin
            if (model_count == 0) model_tail = 8 * model_marker;
            model_count++;
        end else if (!up && model_count > 0) begin
            if (model_count == 32) model_tail = (8 * model_marker + 1) % 32;
            else model_tail = (model_tail + 1) % 32;
            model_count--;
        end
        if (ends) model_marker = (model_marker + 1) % 4;
    endtask

    task automatic model_decide(input bit up, input bit fast);
        if (!fast && model_turned) begin
            if (up) begin
                if (model_fine < 3) model_fine++;
                else begin
                    if (model_count < 32) model_fine = 0;
                    model_ring_step(1'b1);
                end
            end else begin
                if (model_fine > 0) model_fine--;
                else begin
                    if (model_count > 0) model_fine = 3;
                    model_ring_step(1'b0);
                end
            end
        end else begin
            model_ring_step(up);
        end
        if (!up) model_turned = 1'b1;
    endtask

    function automatic logic [31:0] model_gates();
        logic [31:0] gates = '1;
        for (int i = 0; i < model_count; i++) gates[(model_tail + i) % 32] = 1'b0;
        return gates;
    endfunction

    always @(negedge RST_N) model_reset();

    always @(posedge CLKR) begin
        bit up, fast;
        if (loop_started && RST_N) begin
            up = UP;
            fast = fast_decision();
            model_decide(up, fast);
            if (check_loop) begin
                if (GAUX !== UPB) error("GAUX does not follow UPB");
                if (GAUXF !== (fast ? UPB : 1'b1)) error($sformatf("GAUXF is %b in %s mode, UPB %b", GAUXF, fast ? "fast" : "slow", UPB));
            end
            #2;
            if (check_loop && RST_N) begin
                if (G !== model_gates())
                    error($sformatf("G %h, model %h (count %0d, tail %0d)", G, model_gates(), model_count, model_tail));
                if (GF !== ~model_fine[1:0])
                    error($sformatf("GF %b, model fine count %0d", GF, model_fine));
            end
        end
    end

    // Supply and range comparator
    real     vin = 1.80;
    realtime last_tap_change = 0.0;
    bit      first_range_decision = 1'b1;
    bit      check_taps = 1'b1;
    int      late_taps = 0;
    int      bad_taps = 0;

    always @(TAP_N) last_tap_change = $realtime;
    always @(negedge RST_N) first_range_decision = 1'b1;

    function automatic real tap_threshold(input logic [7:0] taps);
        for (int j = 0; j < 4; j++) begin
            if (taps === ~(8'b1 << (2 * j + 1))) return rising[j];
            if (taps === ~(8'b1 << (2 * j))) return falling[j];
        end
        return -1.0;
    endfunction

    always @(posedge CLKV) begin
        real threshold;
        threshold = tap_threshold(TAP_N);
        if (threshold < 0.0) begin
            bad_taps++;
            if (check_taps) error($sformatf("TAP_N %b at a range decision", TAP_N));
        end
        if (!first_range_decision && $realtime - last_tap_change < TAP_SETTLING) begin
            late_taps++;
            if (check_taps) error($sformatf("tap changed %0.1f ns before the decision", $realtime - last_tap_change));
        end
        #1;
        // An unsettled tap gives a random decision
        if ($realtime - last_tap_change < TAP_SETTLING + 1.0) VHI = draw(2);
        else VHI = vin > threshold;
        first_range_decision = 1'b0;
    end

    // Reference model of the range filter
    bit check_range = 1'b0;
    int range_code = 0;
    bit range_phase = 1'b0;
    bit range_vote = 1'b0;
    realtime last_code_change = 0.0;

    always @(negedge RST_N) begin
        range_code = 0;
        range_phase = 1'b0;
        range_vote = 1'b0;
    end

    always @(RANGE_N) last_code_change = $realtime;

    function automatic logic [3:0] thermometer(input int code);
        return (4'b1 << code) - 4'b1;
    endfunction

    function automatic logic [7:0] model_taps();
        bit rise;
        rise = range_code == 0 || (range_code < 4 && range_phase);
        return rise ? ~(8'b1 << (2 * range_code + 1)) : ~(8'b1 << (2 * (range_code - 1)));
    endfunction

    always @(negedge CLKV) begin
        bit rise, vote;
        if (RST_N) begin
            rise = range_code == 0 || (range_code < 4 && range_phase);
            vote = rise ? VHI : !VHI;
            if (vote && range_vote) begin
                range_code += rise ? 1 : -1;
                range_vote = 1'b0;
            end else begin
                range_vote = vote;
            end
            range_phase = VHI;
            #3;
            if (check_range) begin
                if (RANGE_N !== thermometer(range_code)) error($sformatf("RANGE_N %b, model code %0d", RANGE_N, range_code));
                if (TAP_N !== model_taps()) error($sformatf("TAP_N %b, model %b", TAP_N, model_taps()));
            end
        end
    end

    // Single run at every decision
    bit check_runs = 1'b0;

    always @(posedge CLKR) begin
        #2;
        if (check_runs && RST_N && runs_of(G) > 1) error($sformatf("G %h holds %0d runs", G, runs_of(G)));
    end

    // Wait for decisions
    task automatic run_decisions(input int count);
        int stop;
        stop = decisions + count;
        while (decisions < stop) begin
            @(posedge CLKC);
            #(DECISION_DELAY + 0.05);
        end
        @(posedge CLKR);
        #3;
    endtask

    task automatic reset_pulse(input real width);
        RST_N = 1'b0;
        #(width);
        RST_N = 1'b1;
    endtask

    task automatic check_outputs_known(input string where);
        if (!known({CLKC, CLKV, GAUX, GAUXF, GF, G, TAP_N, RANGE_N}))
            error($sformatf("unknown output %s: CLKC %b CLKV %b GAUX %b GAUXF %b GF %b G %h TAP_N %b RANGE_N %b",
                            where, CLKC, CLKV, GAUX, GAUXF, GF, G, TAP_N, RANGE_N));
    endtask

    task automatic check_reset_levels();
        check_outputs_known("in reset");
        if (G !== '1 || GF !== 2'b11 || GAUX !== 1'b1 || GAUXF !== 1'b1) error("a unit is on in reset");
        if (TAP_N !== 8'hff) error($sformatf("TAP_N %b in reset", TAP_N));
        if (RANGE_N !== 4'b0000) error($sformatf("RANGE_N %b in reset", RANGE_N));
        if (CLKC !== 1'b0 || CLKV !== 1'b0) error("a clock runs in reset");
    endtask

    // Register upsets
    // The gate netlist is an instrumented copy in which upset_pick selects
    // one register's data and clock, so a flip takes one extra clock edge
    // on that register alone.
    localparam int REGISTERS = 50;

    int   upset_pick = -1;
    logic upset_value = 1'b0;
    logic upset_clock = 1'b0;

`ifdef GATES
    `include "upset_registers.svh"
`else
    function automatic string register_name(input int index);
        if (index == 0) return "clk_half";
        if (index < 4) return $sformatf("twist[%0d]", index - 1);
        if (index == 4) return "running";
        if (index == 5) return "slow_sync";
        if (index == 6) return "slow_half";
        if (index == 7) return "phase";
        if (index == 8) return "vote";
        if (index < 13) return $sformatf("above[%0d]", index - 9);
        if (index < 15) return $sformatf("fine[%0d]", index - 13);
        if (index == 15) return "turned";
        if (index < 18) return $sformatf("marker[%0d]", index - 16);
        return $sformatf("units[%0d]", index - 18);
    endfunction

    task automatic flip_register(input int index);
        if (index == 0)       dut.clk_half = ~dut.clk_half;
        else if (index < 4)   dut.twist[index - 1] = ~dut.twist[index - 1];
        else if (index == 4)  dut.running = ~dut.running;
        else if (index == 5)  dut.slow_sync = ~dut.slow_sync;
        else if (index == 6)  dut.slow_half = ~dut.slow_half;
        else if (index == 7)  dut.phase = ~dut.phase;
        else if (index == 8)  dut.vote = ~dut.vote;
        else if (index < 13)  dut.above[index - 9] = ~dut.above[index - 9];
        else if (index < 15)  dut.fine[index - 13] = ~dut.fine[index - 13];
        else if (index == 15) dut.turned = ~dut.turned;
        else if (index < 18)  dut.marker[index - 16] = ~dut.marker[index - 16];
        else                  dut.units[index - 18] = ~dut.units[index - 18];
    endtask
`endif

    // Bring the loop to an orbit at a level, in quarter units
    // Whole steps climb one unit past it, a held down decision turns the
    // loop, and the closed loop then orbits between level and level + 1.
    task automatic approach(input int level);
        reset_pulse(50.0);
        SLOW = 1'b1;
        drive = DRIVE_HOLD;
        held_up = 1'b1;
        run_decisions(level / 4 + 1);
        held_up = 1'b0;
        run_decisions(1);
        drive = DRIVE_LOOP;
        target = level;
        run_decisions(12);
    endtask

    // Every decision after recovery steps once, in the decision's direction
    task automatic check_steps(input int count, output int bad_runs, output int bad_steps);
        int level_before, level_after, step, count_on;
        bit up, quarter;
        bad_runs = 0;
        bad_steps = 0;
        for (int n = 0; n < count; n++) begin
            @(posedge CLKC);
            #(DECISION_DELAY + 0.1);
            level_before = level_at_decision;
            count_on = units_on(G);
            up = UP;
            quarter = dut.slow_sync === 1'b1 && dut.turned === 1'b1;
            @(posedge CLKR);
            #2;
            level_after = level_of(G, GF);
            if (quarter) step = up ? (level_before < 131 ? 1 : 0) : (level_before > 0 ? -1 : 0);
            else         step = up ? (count_on < 32 ? 4 : 0) : (count_on > 0 ? -4 : 0);
            if (runs_of(G) > 1 || !known({G, GF})) bad_runs++;
            else if (level_after - level_before != step) bad_steps++;
        end
    endtask

    task automatic upset_test();
        int orbits [0:4] = '{0, 1, 5, 31, 32};
        int bad_runs, bad_steps, recovered, total;
        check_loop = 1'b0;
        check_range = 1'b0;
        check_runs = 1'b0;
        check_taps = 1'b0;
        check_spacing = 1'b0;
        for (int o = 0; o < 5; o++) begin
            for (int fine = 0; fine < 4; fine++) begin
                begin_case($sformatf("upset.orbit_%0d_fine_%0d", orbits[o], fine));
                recovered = 0;
                total = 0;
                for (int index = 0; index < REGISTERS; index++) begin
                    approach(4 * orbits[o] + fine);
                    @(posedge CLKR);
                    #20;
`ifdef GATES
                    begin
                        logic before_flip;
                        before_flip = register_value(index);
                        flip_register(index);
                        #1.2;
                        if (register_value(index) === before_flip && index != 4)
                            error($sformatf("%s did not flip", register_name(index)));
                    end
`else
                    flip_register(index);
`endif
                    total++;

                    // Allow 40 decisions, then require 20 clean ones
                    run_decisions(40);
                    bad_taps = 0;
                    check_steps(20, bad_runs, bad_steps);
                    if (bad_runs == 0 && bad_steps == 0 && bad_taps == 0) recovered++;
                    else error($sformatf("%s: %0d decisions with a split ring, %0d wrong steps, %0d bad tap selections",
                                         register_name(index), bad_runs, bad_steps, bad_taps));
                end
                $display("  orbit %0d units, fine count %0d: %0d of %0d upsets recovered",
                         orbits[o], fine, recovered, total);
                end_case();
            end
        end
    endtask

    // Outputs after reset from unknown register states
    task automatic reset_test();
        begin_case("reset.levels");
        RST_N = 1'bx;
        #2 RST_N = 1'b0;
        #100;
        check_reset_levels();
        SLOW = 1'b0;
        #100;
        check_reset_levels();
        end_case();

        begin_case("reset.running");
        drive = DRIVE_RANDOM;
        up_percent = 50;
        RST_N = 1'b1;
        for (int step = 0; step < 400; step++) begin
            #5.3;
            check_outputs_known("after reset");
        end
        SLOW = 1'b1;
        for (int step = 0; step < 400; step++) begin
            #5.3;
            check_outputs_known("after reset, slow mode");
        end
        end_case();
    endtask

    // Decision sequences against the reference models
    task automatic function_test();
        check_loop = 1'b1;
        check_range = 1'b1;
        check_runs = 1'b1;
        check_taps = 1'b1;

        begin_case("function.reset_levels");
        #3 RST_N = 1'b0;
        #100;
        check_reset_levels();
        end_case();

        begin_case("function.whole_steps_to_first_turn");
        drive = DRIVE_HOLD;
        held_up = 1'b1;
        RST_N = 1'b1;
        run_decisions(9);
        if (units_on(G) != 9 || GF !== 2'b11) error($sformatf("%0d units on, GF %b after nine up decisions", units_on(G), GF));
        held_up = 1'b0;
        run_decisions(1);
        if (units_on(G) != 8) error("the first down decision is not a whole step");
        run_decisions(1);
        if (units_on(G) != 7 || GF !== 2'b00) error($sformatf("the second down decision gives %0d units and GF %b", units_on(G), GF));
        end_case();

        begin_case("function.slow_random");
        drive = DRIVE_RANDOM;
        up_percent = 50;
        run_decisions(400);
        end_case();

        begin_case("function.slow_full_ring");
        up_percent = 97;
        run_decisions(300);
        if (level_of(G, GF) < 125) error($sformatf("level %0d after 300 mostly up decisions", level_of(G, GF)));
        end_case();

        begin_case("function.slow_empty_ring");
        up_percent = 3;
        run_decisions(350);
        if (level_of(G, GF) > 6) error($sformatf("level %0d after 350 mostly down decisions", level_of(G, GF)));
        end_case();

        begin_case("function.slow_light_load");
        up_percent = 45;
        run_decisions(400);
        end_case();

        begin_case("function.fast_random");
        SLOW = 1'b0;
        up_percent = 50;
        run_decisions(400);
        up_percent = 95;
        run_decisions(300);
        up_percent = 5;
        run_decisions(300);
        up_percent = 50;
        run_decisions(300);
        end_case();

        begin_case("function.speed_changes");
        up_percent = 55;
        for (int change = 0; change < 12; change++) begin
            #(700.0 + draw(1700) + 0.37);
            SLOW = ~SLOW;
        end
        run_decisions(50);
        end_case();

        begin_case("function.reset_in_run");
        up_percent = 60;
        #(413.3);
        reset_pulse(73.0);
        run_decisions(200);
        SLOW = 1'b1;
        run_decisions(100);
        #(1234.5);
        reset_pulse(120.0);
        run_decisions(200);
        end_case();

        begin_case("function.range_sweep");
        up_percent = 50;
        SLOW = 1'b1;
        for (int mv = 1620; mv <= 1980; mv += 10) begin
            vin = mv / 1000.0;
            #2000;
        end
        for (int mv = 1980; mv >= 1620; mv -= 10) begin
            vin = mv / 1000.0;
            #2000;
        end
        if (RANGE_N !== 4'b0000) error($sformatf("RANGE_N %b at 1.62 V", RANGE_N));
        end_case();

        begin_case("function.range_noise");
        for (int burst = 0; burst < 4; burst++) begin
            for (int n = 0; n < 400; n++) begin
                vin = rising[burst] + (draw(41) - 20) / 1000.0;
                #200;
            end
        end
        end_case();
    endtask

    // Time from reset release to the last range step
    task automatic startup_test();
        real supplies [0:13];
        real release_time, settled;
        int  expected;
        check_loop = 1'b1;
        check_range = 1'b1;
        check_runs = 1'b1;
        check_taps = 1'b1;
        for (int j = 0; j < 4; j++) begin
            supplies[3 * j] = falling[j] - 0.010;
            supplies[3 * j + 1] = (falling[j] + rising[j]) / 2.0;
            supplies[3 * j + 2] = rising[j] + 0.010;
        end
        supplies[12] = 1.62;
        supplies[13] = 1.98;
        drive = DRIVE_LOOP;
        target = 40;
        for (int s = 0; s < 14; s++) begin
            begin_case($sformatf("startup.vin_%0d_mV", $rtoi(supplies[s] * 1000.0 + 0.5)));
            vin = supplies[s];
            RST_N = 1'b0;
            #(100.0 + 10.0 * s + 0.3);
            RST_N = 1'b1;
            release_time = $realtime;
            last_code_change = release_time;
            #(STARTUP_LIMIT + 2000.0);
            settled = last_code_change - release_time;
            expected = 0;
            for (int j = 0; j < 4; j++) if (vin > rising[j]) expected++;
            if (RANGE_N !== thermometer(expected)) error($sformatf("RANGE_N %b, expected code %0d", RANGE_N, expected));
            if (settled > STARTUP_LIMIT) error($sformatf("code stood %0.0f ns after reset release", settled));
            $display("  VIN %0.3f V: code %0d stood %0.0f ns after reset release", vin, expected, settled);
            end_case();
        end
    endtask

    initial begin
        string test;
        if (!$value$plusargs("test=%s", test)) test = "function";
        if ($value$plusargs("seed=%d", seed)) ;
        $display("dldo_logic %s test, seed %0d", test, seed);
        if (test == "reset") reset_test();
        else if (test == "upset") upset_test();
        else if (test == "startup") startup_test();
        else function_test();
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
