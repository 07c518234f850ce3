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
    output logic        GAUX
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

    // Synchronise reset release and speed select
    // The select chain clears with RST_N, not with the synchronised
    // reset, so it holds SLOW by the time the loop clock starts and the
    // loop never starts at the wrong speed.
    logic [1:0] reset_sync;
    logic       rst_n_sync;
    logic [1:0] slow_sync;

    always_ff @(posedge clk_slow or negedge RST_N)
        if (!RST_N) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign rst_n_sync = reset_sync[1];

    always_ff @(posedge clk_slow or negedge RST_N)
        if (!RST_N) slow_sync <= 2'b00;
        else        slow_sync <= {slow_sync[0], SLOW};

    // Pass one CLK pulse in ten in slow mode, every pulse in fast mode
    // The window is high for one CLK period, while clk_half is high in
    // the first twisted-ring state. The gate cell latches its enable
    // while CLK is low, and every input of the enable changes just after
    // a CLK rising edge, so the loop clock never carries a runt pulse,
    // also when SLOW changes. Both speeds then give the comparator and
    // the pulse generator the same 5 ns pulse.
    logic slow_window, clock_enable;

    assign slow_window  = clk_half & (twist == 3'b000);
    assign clock_enable = rst_n_sync & (slow_sync[1] ? slow_window : 1'b1);

    sky130_fd_sc_hd__dlclkp_2 loop_gate (.CLK(CLK), .GATE(clock_enable), .GCLK(CLKC));

    // Buffer the decision, the register clock and the register reset
    logic up_fanout, clkr_tree, rst_n_ring;

    sky130_fd_sc_hd__buf_8 up_buffer (.A(UP), .X(up_fanout));
    sky130_fd_sc_hd__clkbuf_8 clkr_buffer (.A(CLKR), .X(clkr_tree));
    sky130_fd_sc_hd__buf_4 reset_buffer (.A(rst_n_sync), .X(rst_n_ring));

    // Ring of on units with a tail pointer
    // Inside the ring each unit follows maj3(own, previous, UP): an up
    // decision turns on the head and a down decision turns off the tail.
    // A full or empty ring has no boundary, so the unit at the tail
    // pointer then follows UP directly. The pointer advances with every
    // unit that is turned off, so it names the oldest on unit, and on an
    // empty ring the unit after the last one turned off.
    logic [31:0] units;
    logic [31:0] units_next;
    logic [4:0]  tail;
    logic [4:0]  tail_next;
    logic        ring_empty, ring_full;

    assign ring_empty = ~|units;
    assign ring_full  = &units;

    for (genvar index = 0; index < 32; index++) begin : ring_bit
        localparam int previous = (index + 31) % 32;
        logic at_pointer;

        assign at_pointer = (ring_empty | ring_full) && tail == index;
        assign units_next[index] = at_pointer ? up_fanout
            : (units[index] & units[previous]) | (up_fanout & (units[index] | units[previous]));
    end

    assign tail_next = (!up_fanout && !ring_empty) ? tail + 5'd1 : tail;

    always_ff @(posedge clkr_tree or negedge rst_n_ring)
        if (!rst_n_ring) begin
            units <= '0;
            tail  <= '0;
        end else begin
            units <= units_next;
            tail  <= tail_next;
        end

    // Drive the pass gates, low turns a unit on
    assign G = ~units;

    // Auxiliary unit follows the latch, off during reset
    assign GAUX = UPB | ~rst_n_ring;

endmodule
