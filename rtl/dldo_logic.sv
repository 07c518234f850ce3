// Crold loop controller

module dldo_logic (
    input  logic        CLK,
    input  logic        SLOW,
    input  logic        RST_N,
    output wire         CLKC,
    input  logic        CLKR,
    input  logic        UP,
    input  logic        UPB,
    output wire  [31:0] G,
    output logic [1:0]  GF,
    output logic        GAUX,
    output logic        GAUXF,
    output wire         CLKV,
    input  logic        VHI,
    output logic [7:0]  TAP_N,
    output logic [3:0]  RANGE_N
);

    // Divide by 2 on CLK
    logic clk_half;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) clk_half <= 1'b0;
        else        clk_half <= ~clk_half;

    // Divided clock, every other CLK pulse
    // A clock gate on CLK passes the pulses that end a high clk_half, so
    // every register below is clocked from the clock tree and none from
    // another register's output: each D pin is an endpoint of the delay
    // sum, and no solver glitch on a register output can clock another.
    wire div_clock;

    sky130_fd_sc_hd__dlclkp_1 div_gate (.CLK(CLK), .GATE(clk_half), .GCLK(div_clock));

    // Divide by 5 with a twisted-ring sequence 000 001 011 111 110
    // The slow clock is one register bit, so it cannot glitch, and
    // every unused state returns to the sequence within two clocks.
    logic [2:0] twist;

    always_ff @(posedge div_clock or negedge RST_N)
        if (!RST_N) twist <= 3'b000;
        else        twist <= {twist[1] & twist[0], twist[0], ~twist[2]};

    // Release reset on the divided clock
    // running rises on the first divided clock edge after RST_N, one to
    // two CLK periods after it, just after a CLK edge. D is tied high, so
    // the register cannot capture a changing input.
    logic running;

    always_ff @(posedge div_clock or negedge RST_N)
        if (!RST_N) running <= 1'b0;
        else        running <= 1'b1;

    // Sample the speed select when the loop clock falls
    // The mode then changes while CLKR is high or long before it rises,
    // so it never races a decision into the ring clock gate, and it has
    // at least 5 ns to resolve before the loop clock gate latches it. A
    // change takes effect from the second decision after it.
    logic slow_sync;

    always_ff @(negedge CLKC or negedge running)
        if (!running) slow_sync <= 1'b0;
        else          slow_sync <= SLOW;

    // Pass one CLK pulse in ten in slow mode, every pulse in fast mode
    // The window is high for one CLK period, while clk_half is high in
    // state 000. The gate cell latches its enable while CLK is low, and
    // every input of the enable changes just after a CLK edge, so the
    // loop clock never carries a runt pulse, also when SLOW changes.
    logic loop_window, loop_enable;

    assign loop_window = clk_half & ~twist[2] & ~twist[0];
    assign loop_enable = running & (~slow_sync | loop_window);

    sky130_fd_sc_hd__dlclkp_4 loop_gate (.CLK(CLK), .GATE(loop_enable), .GCLK(CLKC));

    // Range comparator clock, one CLK pulse in twenty
    // It fires in state 111 of every other slow period, 60 ns after the
    // slow loop clock, so its kickback onto VREF misses the loop decision.
    // slow_half toggles as the twisted ring leaves state 001, the only
    // state with bit 0 set and bit 1 clear, and is clear during reset, so
    // it also keeps the clock off then.
    logic slow_half;
    logic range_enable;

    always_ff @(posedge div_clock or negedge RST_N)
        if (!RST_N) slow_half <= 1'b0;
        else        slow_half <= slow_half ^ (twist[0] & ~twist[1]);

    assign range_enable = slow_half & clk_half & twist[2] & twist[0];

    sky130_fd_sc_hd__dlclkp_2 range_gate (.CLK(CLK), .GATE(range_enable), .GCLK(CLKV));

    // Supply-range filter on the falling edge of CLKV
    // The range comparator's latch holds VHI from a nanosecond after CLKV
    // rises until the next CLKV, so the filter takes it 5 ns after the
    // decision, and the tap then has 195 ns to settle. A check that votes
    // for a step is repeated at the same tap, and a second vote steps the
    // code. A check that votes against alternates to the other tap. The
    // next check is therefore the rising tap exactly when VHI was high,
    // and phase is simply the last VHI.
    logic       phase, vote;
    logic [3:0] above, held;
    logic       check_rise, step_vote, step_up, step_down;

    // Keep the code a thermometer
    // Each bit is held only while every bit below it is set, so a code
    // upset by a single flip becomes a thermometer code again at the next
    // decision and never leaves two taps selected for longer.
    assign held = {&above, &above[2:0], &above[1:0], above[0]};

    assign check_rise = ~above[3] & (phase | ~above[0]);
    assign step_vote  = ~(check_rise ^ VHI);
    assign step_up    = check_rise & vote & VHI;
    assign step_down  = ~check_rise & vote & ~VHI;

    always_ff @(negedge CLKV or negedge running)
        if (!running) begin
            phase <= 1'b0;
            vote  <= 1'b0;
            above <= 4'b0000;
        end else begin
            phase <= VHI;
            vote  <= step_vote & ~vote;
            if (step_up)        above <= {held[2:0], 1'b1};
            else if (step_down) above <= {1'b0, held[3:1]};
            else                above <= held;
        end

    // Select one divider tap, none during reset
    logic [4:0] at_code;

    assign at_code = {above[3], above[2:0] & ~above[3:1], ~above[0]};

    for (genvar threshold = 0; threshold < 4; threshold++) begin : tap
        assign TAP_N[2 * threshold + 1] = ~(running & check_rise & at_code[threshold]);
        assign TAP_N[2 * threshold]     = ~(running & ~check_rise & at_code[threshold + 1]);
    end

    // Drive the range legs from the code, high turns a leg off
    // The code register drives the legs of every unit itself, about 100 fF
    // against the 175 fF that the kit allows, because a slow edge on a leg
    // gate costs nothing.
    assign RANGE_N = above;

    // Buffer the decision
    wire down;

    sky130_fd_sc_hd__inv_4 down_buffer (.A(UP), .Y(down));

    // Detect a full and an empty ring
    // Every odd bit's pair gate is low when the bit and the bit before it
    // are on, so the sixteen odd pairs cover the whole ring.
    logic [31:0] units;
    wire  [31:0] units_next;
    logic [15:0] pair_n, pair_off;
    logic        full, empty;

    assign full  = ~|pair_n;
    assign empty = &pair_off;

    // Count quarter units in slow mode, once the loop has turned
    // The ring steps on the fine count's carry and borrow, and on every
    // decision in fast mode or before the first down decision. The count
    // holds at 3 on a full ring and at 0 on an empty one.
    logic [1:0] fine;
    logic       turned, quarter, carry, borrow, ring_step;

    assign quarter   = slow_sync & turned;
    assign carry     = UP & fine[1] & fine[0];
    assign borrow    = ~UP & ~fine[1] & ~fine[0];
    assign ring_step = ~quarter | carry | borrow;

    always_ff @(posedge CLKR or negedge running)
        if (!running) begin
            fine   <= 2'b00;
            turned <= 1'b0;
        end else begin
            turned <= turned | ~UP;
            if (quarter & ~(carry & full) & ~(borrow & empty))
                fine <= UP ? fine + 2'd1 : fine - 2'd1;
        end

    assign GF = ~fine;

    // Clock the ring only when it steps
    wire ring_clock;

    sky130_fd_sc_hd__dlclkp_4 ring_gate (.CLK(CLKR), .GATE(ring_step), .GCLK(ring_clock));

    // Marker for a full or an empty ring
    // The marker names one of four units, every eighth from unit 0. On a
    // full or an empty ring that unit follows UP, so a down decision on a
    // full ring turns it off and an up decision on an empty ring turns it
    // on, and the other decision leaves the ring as maj3 would. Elsewhere
    // the marker is not used, so a wrong marker state can only move the
    // restart. The select leaves UP out to keep the decision's path to
    // the ring two gates long. The marker advances at each ring step on a
    // full or an empty ring, which spreads the restarts at light load over
    // its four units.
    logic [1:0] marker;
    logic [3:0] select_n;
    logic       ends;

    assign ends = full | empty;

    for (genvar position = 0; position < 4; position++) begin : marker_decode
        assign select_n[position] = ~(ends & (marker == position));
    end

    always_ff @(posedge ring_clock or negedge running)
        if (!running) marker <= 2'd0;
        else          marker <= marker + {1'b0, ends};

    // Place the ring logic by hand
    // Each unit follows maj3(own, previous, UP), as
    // ~(~own & ~previous | ~UP & ~(own & previous)), one a22oi beside the
    // pair's nand2. A marker unit follows UP while selected, through a
    // nand3 and an a32oi in place of the nand2 and the a22oi. The gate
    // driver's output doubles as the inverted state for both neighbours.
    for (genvar index = 0; index < 32; index++) begin : ring_bit
        localparam int previous = (index + 31) % 32;

        if (index % 8 == 0) begin : marked
            wire free;

            sky130_fd_sc_hd__nand3_1 free_gate (.A(units[index]), .B(units[previous]),
                                                .C(select_n[index / 8]), .Y(free));
            sky130_fd_sc_hd__a32oi_1 next_gate (.A1(select_n[index / 8]), .A2(G[index]), .A3(G[previous]),
                                                .B1(down), .B2(free), .Y(units_next[index]));
        end else if (index % 2 == 1) begin : odd
            wire both_on_n, both_off;

            sky130_fd_sc_hd__nand2_1 pair_gate (.A(units[index]), .B(units[previous]), .Y(both_on_n));
            sky130_fd_sc_hd__nor2_1 off_gate (.A(units[index]), .B(units[previous]), .Y(both_off));
            sky130_fd_sc_hd__a21oi_1 next_gate (.A1(down), .A2(both_on_n), .B1(both_off),
                                                .Y(units_next[index]));
            assign pair_n[index / 2]   = both_on_n;
            assign pair_off[index / 2] = both_off;
        end else begin : plain
            wire both_on_n;

            sky130_fd_sc_hd__nand2_1 pair_gate (.A(units[index]), .B(units[previous]), .Y(both_on_n));
            sky130_fd_sc_hd__a22oi_1 next_gate (.A1(G[index]), .A2(G[previous]),
                                                .B1(down), .B2(both_on_n), .Y(units_next[index]));
        end

        sky130_fd_sc_hd__inv_1 gate_driver (.A(units[index]), .Y(G[index]));
    end

    always_ff @(posedge ring_clock or negedge running)
        if (!running) units <= '0;
        else          units <= units_next;

    // Auxiliary units follow the latch, off during reset
    // GAUXF adds the rest of the auxiliary current in fast mode only.
    assign GAUX  = UPB | ~running;
    assign GAUXF = UPB | ~running | slow_sync;

endmodule
