`include "disciplines.vams"

// a pin counts as high above half of VDD, through a tanh of width threshold_width
`define HIGH(pin) (0.5 + 0.5*tanh((V(pin, VSS) - 0.5*V(VDD, VSS))/threshold_width))

// a group of units sinks into IOUT when its line is high, and into IDUMP otherwise
`define GROUP(units, error, pin) \
    weight = units*i_unit*(1 + error); \
    high = `HIGH(pin); \
    selected = selected + high*weight; \
    dumped = dumped + (1 - high)*weight;

module baysteer(VDD, VSS, VREF, IOUT, IDUMP, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, EN, RANGE,
                T14, T13, T12, T11, T10, T9, T8, T7,
                T6, T5, T4, T3, T2, T1, T0, B3, B2, B1, B0);
    inout VDD, VSS, VREF, IOUT, IDUMP;
    input TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, EN, RANGE;
    input T14, T13, T12, T11, T10, T9, T8, T7;
    input T6, T5, T4, T3, T2, T1, T0, B3, B2, B1, B0;
    electrical VDD, VSS, VREF, IOUT, IDUMP, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, EN, RANGE;
    electrical T14, T13, T12, T11, T10, T9, T8, T7;
    electrical T6, T5, T4, T3, T2, T1, T0, B3, B2, B1, B0;

    // reference: I_REF = transconductance * V(VREF)
    parameter real transconductance = 32e-6 from (0:inf);

    // trim: gain = I_T / I_REF = gain_fixed + the gains of TRIM1, TRIM0 and of the segments that TRIM[4:2] turns on
    parameter real gain_fixed = 0.62 from (0:inf);
    parameter real gain_bit0 = 0.0113 from [0:inf);
    parameter real gain_bit1 = 0.0225 from [0:inf);
    parameter real gain_segment0 = 0.0451 from [0:inf);
    parameter real gain_segment1 = 0.0451 from [0:inf);
    parameter real gain_segment2 = 0.0451 from [0:inf);
    parameter real gain_segment3 = 0.0451 from [0:inf);
    parameter real gain_segment4 = 0.0451 from [0:inf);
    parameter real gain_segment5 = 0.0451 from [0:inf);
    parameter real gain_segment6 = 0.0451 from [0:inf);

    // array: unit current as a share of I_T, a quadratic in the trim gain about gain_nominal,
    // and the relative error of every group
    parameter real unit = 0.0625 from (0:inf);
    parameter real unit_slope = 0;
    parameter real unit_curvature = 0;
    parameter real gain_nominal = 0.8 from (0:inf);
    parameter real error_t14 = 0 from (-1:inf);
    parameter real error_t13 = 0 from (-1:inf);
    parameter real error_t12 = 0 from (-1:inf);
    parameter real error_t11 = 0 from (-1:inf);
    parameter real error_t10 = 0 from (-1:inf);
    parameter real error_t9 = 0 from (-1:inf);
    parameter real error_t8 = 0 from (-1:inf);
    parameter real error_t7 = 0 from (-1:inf);
    parameter real error_t6 = 0 from (-1:inf);
    parameter real error_t5 = 0 from (-1:inf);
    parameter real error_t4 = 0 from (-1:inf);
    parameter real error_t3 = 0 from (-1:inf);
    parameter real error_t2 = 0 from (-1:inf);
    parameter real error_t1 = 0 from (-1:inf);
    parameter real error_t0 = 0 from (-1:inf);
    parameter real error_b3 = 0 from (-1:inf);
    parameter real error_b2 = 0 from (-1:inf);
    parameter real error_b1 = 0 from (-1:inf);
    parameter real error_b0 = 0 from (-1:inf);
    parameter real error_dump = 0 from (-1:inf);

    // output: relative slope of every group current (1/V) around vref_out
    parameter real relative_conductance = 0;
    parameter real vref_out = 0.6;
    parameter real threshold_width = 0.02 from (0:inf);

    // electrode range: every group current times the range ratio while RANGE is high, a quadratic in the
    // trim gain about gain_nominal as the unit share is
    parameter real range_ratio = 0.125 from (0:inf);
    parameter real range_slope = 0;
    parameter real range_curvature = 0;

    // power-down: wake_time from EN rising until IOUT stays within 1 % of its final value, off_time
    // from EN falling until IOUT at code 255 is below 1 % of full scale
    parameter real wake_time = 5e-6 from (0:inf);
    parameter real off_time = 0.5e-6 from (0:inf);

    // wake state, 1 while operating and 0 in power-down
    electrical awake;

    real i_ref, gain, offset, share, ratio, i_unit, selected, dumped, weight, high;
    real trim4, trim3, trim2, enabled, tau_wake, tau_off;

    analog begin
        i_ref = transconductance*V(VREF, VSS);

        // segment k is on while TRIM[4:2] exceeds k, decoded as the trim mirror's gates do
        trim4 = `HIGH(TRIM4);
        trim3 = `HIGH(TRIM3);
        trim2 = `HIGH(TRIM2);
        gain = gain_fixed + gain_bit0*`HIGH(TRIM0) + gain_bit1*`HIGH(TRIM1)
             + gain_segment0*(1 - (1 - trim4)*(1 - trim3)*(1 - trim2))
             + gain_segment1*(1 - (1 - trim4)*(1 - trim3))
             + gain_segment2*(trim4 + (1 - trim4)*trim3*trim2)
             + gain_segment3*trim4
             + gain_segment4*trim4*(1 - (1 - trim3)*(1 - trim2))
             + gain_segment5*trim4*trim3
             + gain_segment6*trim4*trim3*trim2;
        offset = gain/gain_nominal - 1;
        share = unit*(1 + unit_slope*offset + unit_curvature*offset*offset);
        ratio = range_ratio*(1 + range_slope*offset + range_curvature*offset*offset);
        i_unit = i_ref*gain*share*(1 + (ratio - 1)*`HIGH(RANGE));

        // group sum, with the dump unit always on IDUMP
        selected = 0;
        dumped = i_unit*(1 + error_dump);
        `GROUP(16, error_t14, T14)
        `GROUP(16, error_t13, T13)
        `GROUP(16, error_t12, T12)
        `GROUP(16, error_t11, T11)
        `GROUP(16, error_t10, T10)
        `GROUP(16, error_t9, T9)
        `GROUP(16, error_t8, T8)
        `GROUP(16, error_t7, T7)
        `GROUP(16, error_t6, T6)
        `GROUP(16, error_t5, T5)
        `GROUP(16, error_t4, T4)
        `GROUP(16, error_t3, T3)
        `GROUP(16, error_t2, T2)
        `GROUP(16, error_t1, T1)
        `GROUP(16, error_t0, T0)
        `GROUP(8, error_b3, B3)
        `GROUP(4, error_b2, B2)
        `GROUP(2, error_b1, B1)
        `GROUP(1, error_b0, B0)

        // wake state, a first-order lag of EN with its own time constant each way:
        // d(awake)/dt = enabled*(1 - awake)/tau_wake - (1 - enabled)*awake/tau_off.
        // Code 255 sinks 255/256 of full scale, so it falls below 1 % of full scale after
        // ln(100*255/256) time constants. The node's balance is scaled by 1 pF, which keeps its
        // currents near the circuit's.
        enabled = `HIGH(EN);
        tau_wake = wake_time/ln(100);
        tau_off = off_time/ln(100*255/256.0);
        I(awake) <+ 1e-12*(ddt(V(awake)) - enabled*(1 - V(awake))/tau_wake + (1 - enabled)*V(awake)/tau_off);

        I(IOUT, VSS) <+ V(awake)*selected*(1 + relative_conductance*(V(IOUT, VSS) - vref_out));
        I(IDUMP, VSS) <+ V(awake)*dumped*(1 + relative_conductance*(V(IDUMP, VSS) - vref_out));
    end
endmodule
