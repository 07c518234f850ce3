/* Test Liberty: pin directions and functions of seven kit cells */
library ("test_cells") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__a31oi_1") {
        pg_pin ("VGND") { pg_type : "primary_ground"; }
        pg_pin ("VPWR") { pg_type : "primary_power"; }
        pin ("A1") { direction : "input"; capacitance : 0.002; }
        pin ("A2") { direction : "input"; }
        pin ("A3") { direction : "input"; }
        pin ("B1") { direction : "input"; }
        pin ("Y") {
            direction : "output";
            function : "(!A1&!B1) | (!A2&!B1) | (!A3&!B1)";
            timing () { related_pin : "A1"; }
        }
    }
    cell ("sky130_fd_sc_hd__buf_2") {
        pin ("A") { direction : "input"; }
        pin ("X") { direction : "output"; function : "(A)"; }
    }
    cell ("sky130_fd_sc_hd__clkbuf_8") {
        pin ("A") { direction : "input"; }
        pin ("X") { direction : "output"; function : "(A)"; }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; clear : "!RESET_B"; }
        pin ("CLK") { direction : "input"; clock : "true"; }
        pin ("D") { direction : "input"; }
        pin ("Q") { direction : "output"; function : "IQ"; }
        pin ("RESET_B") { direction : "input"; }
    }
    cell ("sky130_fd_sc_hd__dlclkp_4") {
        clock_gating_integrated_cell : "latch_posedge";
        pin ("CLK") { clock_gate_clock_pin : "true"; direction : "input"; }
        pin ("GATE") { clock_gate_enable_pin : "true"; direction : "input"; }
        pin ("GCLK") { clock_gate_out_pin : "true"; direction : "output"; state_function : "(CLK*M0)"; }
        pin ("M0") { direction : "internal"; }
    }
    cell ("sky130_fd_sc_hd__nand3_1") {
        pin ("A") { direction : "input"; }
        pin ("B") { direction : "input"; }
        pin ("C") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A) | (!B) | (!C)"; }
    }
    cell ("sky130_fd_sc_hd__o21ai_0") {
        pin ("A1") { direction : "input"; }
        pin ("A2") { direction : "input"; }
        pin ("B1") { direction : "input"; }
        pin ("Y") { direction : "output"; function : "(!A1&!A2) | (!B1)"; }
    }
}
