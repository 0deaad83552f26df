// ------------------------------------------------------------------------------
// klareg_model.sv    real-number model of klareg
// ------------------------------------------------------------------------------
`timescale 1ns/1ps

module klareg_model #(
    // VREF at -40, 27 and 85 C
    parameter real VREF_COLD = 0.6000,
    parameter real VREF_ROOM = 0.6000,
    parameter real VREF_HOT  = 0.6000,

    // load and line terms of the regulated output
    parameter real LOAD      = 0.0,        // 1/A
    parameter real LINE      = 0.0,        // 1/V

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

    localparam real T_COLD = -40.0;
    localparam real T_ROOM =  27.0;
    localparam real T_HOT  =  85.0;

    real regulated;
    real dropout;
    real ron;

    // VREF, the quadratic through the three temperatures
    assign vref = VREF_COLD * (temp - T_ROOM) * (temp - T_HOT)  / ((T_COLD - T_ROOM) * (T_COLD - T_HOT))
                + VREF_ROOM * (temp - T_COLD) * (temp - T_HOT)  / ((T_ROOM - T_COLD) * (T_ROOM - T_HOT))
                + VREF_HOT  * (temp - T_COLD) * (temp - T_ROOM) / ((T_HOT  - T_COLD) * (T_HOT  - T_ROOM));

    // regulation, or the pass device fully on
    assign ron       = RON_ROOM * (1.0 + RON_TC * (temp - T_ROOM));
    assign regulated = 2.0 * vref * (1.0 + LOAD * iload + LINE * vin);
    assign dropout   = vin - iload * ron;
    assign vout      = regulated < dropout ? regulated : dropout;
    assign tap       = vout / 2.0;

    // test pad, pulled to VSS in normal mode
    assign atest_v = path == 4'b0001 ? VPARK :
                     path == 4'b0010 ? vref  :
                     path == 4'b0100 ? tap   : 0.0;
    assign atest_i = path == 4'b1000 ? IBIAS : 0.0;

endmodule
