// ------------------------------------------------------------------------------
// klareg_model.sv    real-number model of klareg
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module klareg_model #(
    // VREF at -40, 27 and 85 C, VIN 2.5 V, and its VIN term
    parameter real VREF_COLD = 0.6000,
    parameter real VREF_ROOM = 0.6000,
    parameter real VREF_HOT  = 0.6000,
    parameter real VREF_LINE = 0.0,        // V/V

    // divider gain, VOUT/TAP
    parameter real DIVIDER   = 2.0,

    // amplifier input error at -40, 27 and 85 C: offset at VIN 2.5 V and no
    // load, load term in sqrt(ILOAD), line term
    parameter real OFFSET_COLD = 0.0,      // V
    parameter real OFFSET_ROOM = 0.0,
    parameter real OFFSET_HOT  = 0.0,
    parameter real LOAD_COLD   = 0.0,      // V/sqrt(A)
    parameter real LOAD_ROOM   = 0.0,
    parameter real LOAD_HOT    = 0.0,
    parameter real LINE_COLD   = 0.0,      // V/V
    parameter real LINE_ROOM   = 0.0,
    parameter real LINE_HOT    = 0.0,

    // pass device on resistance and its temperature coefficient
    parameter real RON_ROOM  = 10.0,       // Ohm at 27 C
    parameter real RON_TC    = 0.0,        // 1/K

    // test-pad view
    parameter real VPARK     = 0.6000,     // park replica
    parameter real IBIAS     = 1.0e-6      // bias leg at 0.5 V on ATEST
) (
    input  real        vin,
    input  real        iload,
    input  real        temp,
    input  logic [3:0] path,
    output real        vout,
    output real        vref,
    output real        tap,
    output real        atest_v,
    output real        atest_i
);

    localparam real T_COLD     = -40.0;
    localparam real T_ROOM     =  27.0;
    localparam real T_HOT      =  85.0;
    localparam real VIN_CENTRE =   2.5;

    // quadratic through the values at the three temperatures
    function automatic real through_three(input real cold, input real room, input real hot,
                                          input real t);
        return cold * (t - T_ROOM) * (t - T_HOT)  / ((T_COLD - T_ROOM) * (T_COLD - T_HOT))
             + room * (t - T_COLD) * (t - T_HOT)  / ((T_ROOM - T_COLD) * (T_ROOM - T_HOT))
             + hot  * (t - T_COLD) * (t - T_ROOM) / ((T_HOT  - T_COLD) * (T_HOT  - T_ROOM));
    endfunction

    real offset;
    real load;
    real line;
    real regulated;
    real dropout;
    real ron;

    // bandgap
    assign vref = through_three(VREF_COLD, VREF_ROOM, VREF_HOT, temp)
                + VREF_LINE * (vin - VIN_CENTRE);

    // amplifier input error
    assign offset = through_three(OFFSET_COLD, OFFSET_ROOM, OFFSET_HOT, temp);
    assign load   = through_three(LOAD_COLD, LOAD_ROOM, LOAD_HOT, temp);
    assign line   = through_three(LINE_COLD, LINE_ROOM, LINE_HOT, temp);

    // regulation, or the pass device fully on
    assign regulated = DIVIDER * (vref + offset + line * (vin - VIN_CENTRE)
                                  - load * (iload > 0.0 ? $sqrt(iload) : 0.0));
    assign ron       = RON_ROOM * (1.0 + RON_TC * (temp - T_ROOM));
    assign dropout   = vin - iload * ron;
    assign vout      = regulated < dropout ? regulated : dropout;
    assign tap       = vout / DIVIDER;

    // test pad, pulled to VSS in normal mode
    assign atest_v = path == 4'b0001 ? VPARK :
                     path == 4'b0010 ? vref  :
                     path == 4'b0100 ? tap   : 0.0;
    assign atest_i = path == 4'b1000 ? IBIAS : 0.0;

endmodule
