// Crold loop controller

module dldo_logic (
    input  logic        CLK,
    input  logic        SLOW,
    input  logic        RST_N,
    output logic        CLKC,
    input  logic        CLKR,
    input  logic        UP,
    input  logic        UPB,
    output logic [31:0] G,
    output logic        GAUX,
    output logic        CLKV,
    input  logic        VHI,
    output logic [7:0]  TAP_N,
    output logic [3:0]  RANGE_N
);

    // Divide by 2, the only register on CLK
    logic clk_half;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) clk_half <= 1'b0;
        else        clk_half <= ~clk_half;

    // Divide by 5 with a twisted-ring sequence 000 001 011 111 110
    // The slow clock is one register bit, so it cannot glitch, and
    // every unused state returns to the sequence within two clocks.
    logic [2:0] twist;
    logic       clk_slow;

    always_ff @(posedge clk_half or negedge RST_N)
        if (!RST_N) twist <= 3'b000;
        else        twist <= {twist[1] & twist[0], twist[0], ~twist[2]};

    assign clk_slow = twist[1];

    // Release reset on the slow clock
    // A latch is enough here. The divider is held while RST_N is low, so
    // the latch is closed when RST_N rises and opens on the first slow
    // clock edge, two to three CLK periods later, with its input settled.
    // running therefore rises just after a CLK edge.
    logic running;

    sky130_fd_sc_hd__dlrtp_1 reset_latch (.D(RST_N), .GATE(clk_slow), .RESET_B(RST_N), .Q(running));

    // Sample the speed select
    // One stage is enough, because the sample has most of a CLK period to
    // settle before the clock gate latches it. It needs no reset, because
    // running masks it until the first slow clock edge, which loads it.
    logic slow_sync;

    always_ff @(posedge clk_slow)
        slow_sync <= SLOW;

    // Pass one CLK pulse in ten in slow mode, every pulse in fast mode
    // The window is high for one CLK period, while clk_half is high in
    // state 000. The gate cell latches its enable while CLK is low, and
    // every input of the enable changes just after a CLK rising edge, so
    // the loop clock never carries a runt pulse, also when SLOW changes.
    logic loop_window, loop_enable;

    assign loop_window = clk_half & ~twist[2] & ~twist[0];
    assign loop_enable = running & (~slow_sync | loop_window);

    sky130_fd_sc_hd__dlclkp_4 loop_gate (.CLK(CLK), .GATE(loop_enable), .GCLK(CLKC));

    // Range comparator clock, one CLK pulse in twenty
    // It fires in state 111 of every other slow period, 60 ns after the
    // slow loop clock, so its kickback onto VREF misses the loop decision.
    // slow_half rises on the same slow clock edge as running, so it also
    // keeps the clock off during reset.
    logic slow_half;
    logic range_enable;

    always_ff @(posedge clk_slow or negedge RST_N)
        if (!RST_N) slow_half <= 1'b0;
        else        slow_half <= ~slow_half;

    assign range_enable = slow_half & clk_half & twist[2] & twist[0];

    sky130_fd_sc_hd__dlclkp_1 range_gate (.CLK(CLK), .GATE(range_enable), .GCLK(CLKV));

    // Supply-range filter
    // The filter steps when slow_half falls, 70 ns after CLKV, and the tap
    // then has 130 ns to settle before the next CLKV. Code 0 and code 4
    // check their one tap at every decision, the codes between alternate
    // between the rising tap above and the falling tap below. Each check
    // keeps its last vote, and a step clears both votes, because the taps
    // change with the code.
    logic       up_phase;
    logic       rise_vote, fall_vote;
    logic [3:0] above;
    logic       check_rise, step_up, step_down;

    assign check_rise = ~above[3] & (up_phase | ~above[0]);
    assign step_up    = check_rise & VHI & rise_vote;
    assign step_down  = ~check_rise & ~VHI & fall_vote;

    always_ff @(negedge slow_half or negedge running)
        if (!running) begin
            up_phase  <= 1'b0;
            rise_vote <= 1'b0;
            fall_vote <= 1'b0;
            above     <= 4'b0000;
        end else begin
            up_phase <= ~up_phase;
            if (check_rise) begin
                rise_vote <= VHI & ~rise_vote;
                fall_vote <= fall_vote & ~step_up;
            end else begin
                rise_vote <= rise_vote & ~step_down;
                fall_vote <= ~VHI & ~fall_vote;
            end
            if (step_up)        above <= {above[2:0], 1'b1};
            else if (step_down) above <= {1'b0, above[3:1]};
        end

    // Select one divider tap, none during reset
    logic [4:0] at_code;

    assign at_code = {above[3], above[2:0] & ~above[3:1], ~above[0]};

    for (genvar threshold = 0; threshold < 4; threshold++) begin : tap
        assign TAP_N[2 * threshold + 1] = ~(running & check_rise & at_code[threshold]);
        assign TAP_N[2 * threshold]     = ~(running & ~check_rise & at_code[threshold + 1]);
    end

    // Drive the range legs, high turns a leg off
    for (genvar leg = 0; leg < 4; leg++) begin : range_leg
        sky130_fd_sc_hd__inv_2 leg_driver (.A(~above[leg]), .Y(RANGE_N[leg]));
    end

    // Buffer the decision and the register clock
    logic down, clkr_tree;

    sky130_fd_sc_hd__inv_4 down_buffer (.A(UP), .Y(down));
    sky130_fd_sc_hd__clkbuf_8 clkr_buffer (.A(CLKR), .X(clkr_tree));

    // Ring of on units with a tail pointer
    // Each unit follows maj3(own, previous, UP), and the unit at the tail
    // pointer follows UP. Wherever the run of on units has a boundary, the
    // pointer unit is on and its previous unit is off, so maj3 gives UP
    // there anyway. The override therefore only acts on a full or an empty
    // ring and needs no full or empty detection. The pointer advances with
    // every unit that is turned off, so it names the oldest on unit, and on
    // an empty ring the unit after the last one turned off.
    logic [31:0] units;
    logic [31:0] units_next;
    logic [4:0]  tail;
    logic [3:0]  row;
    logic [7:0]  column;
    logic        advance;

    assign row     = 4'b0001 << tail[1:0];
    assign column  = 8'b00000001 << tail[4:2];
    assign advance = down & (|units);

    // Place the ring logic by hand
    // With the override folded in, each unit's next state is
    // ~(~pointer & ~own & ~previous | ~UP & (pointer | ~own | ~previous)),
    // one nand3 and one a32oi beside the decoder's own nand2. The gate
    // driver's output doubles as the inverted state for both neighbours.
    for (genvar index = 0; index < 32; index++) begin : ring_bit
        localparam int previous = (index + 31) % 32;
        logic pointer_n, free;

        sky130_fd_sc_hd__nand2_1 pointer_gate (.A(row[index % 4]), .B(column[index / 4]), .Y(pointer_n));
        sky130_fd_sc_hd__nand3_1 free_gate (.A(units[index]), .B(units[previous]), .C(pointer_n), .Y(free));
        sky130_fd_sc_hd__a32oi_1 next_gate (.A1(pointer_n), .A2(G[index]), .A3(G[previous]),
                                            .B1(down), .B2(free), .Y(units_next[index]));
        sky130_fd_sc_hd__inv_1 gate_driver (.A(units[index]), .Y(G[index]));
    end

    always_ff @(posedge clkr_tree or negedge running)
        if (!running) units <= '0;
        else          units <= units_next;

    // Count the pointer as a ripple counter
    // Only the lowest bit is on the register clock. Each higher bit toggles
    // when the bit below falls and settles a few gate delays after CLKR,
    // long before the next decision.
    always_ff @(posedge clkr_tree or negedge running)
        if (!running) tail[0] <= 1'b0;
        else          tail[0] <= tail[0] ^ advance;

    for (genvar bit_index = 1; bit_index < 5; bit_index++) begin : pointer_bit
        always_ff @(negedge tail[bit_index - 1] or negedge running)
            if (!running) tail[bit_index] <= 1'b0;
            else          tail[bit_index] <= ~tail[bit_index];
    end

    // Auxiliary unit follows the latch, off during reset
    assign GAUX = UPB | ~running;

endmodule
