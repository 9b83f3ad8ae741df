// ---------------------------------------------------------------------------
// shelt.va  behavioural model of the SHELT front end
// ---------------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module shelt(VDD, VSS, SENSE, OUT, PD, CLK, READY);
    inout VDD, VSS, SENSE, OUT;
    input PD, CLK;
    output READY;
    electrical VDD, VSS, SENSE, OUT, PD, CLK, READY;

    // compressor junction, expander junction, integrator states
    electrical jc, je, s1, s2;

    // -----------------------------------------------------------------------
    // Parameters
    // -----------------------------------------------------------------------
    // Defaults are the typical corner's fit; the model bench writes the
    // fit of each corner as a model card.
    parameter real vset     = 0.4       from (0:inf);    // sense node set point (V)
    parameter real rin      = 100       from (0:inf);    // conveyor input resistance (ohm)
    parameter real imin     = 1e-9      from (0:inf);    // input floor (A)
    parameter real cx       = 10e-15    from (0:inf);    // compressor node (F)
    parameter real iu       = 1.501e-6  from (0:inf);    // unitary current (A)
    parameter real c        = 9.078e-12 from (0:inf);    // state capacitance (F)
    parameter real vti      = 0.03930   from (0:inf);    // integrator element slope at IU (V)
    parameter real vtl      = 0.03045   from (0:inf);    // log element slope (V)
    parameter real rs       = 500.7     from [0:inf);    // log element departure (ohm)
    parameter real gain_err = 0.01784   from (-1:inf);   // DC gain error of the output
    parameter real rl       = 4395      from (0:inf);    // output load (ohm)
    parameter real sw       = 9.12e-24  from [0:inf);    // white input noise (A^2/Hz)
    parameter real kf       = 7.70e-20  from [0:inf);    // flicker input noise (A^2)

    real vdd, en, isense, iin, ic, is, vc, ia1, ia2, iout;

    analog begin
        vdd = V(VDD, VSS);
        en  = 1.0 / (1.0 + limexp((V(PD, VSS) - 0.5 * vdd) / 0.02));

        // sense node held at its set point
        isense = (vset - V(SENSE, VSS)) / rin;
        I(VDD, SENSE) <+ isense;
        iin = 0.5 * (isense + sqrt(isense * isense + imin * imin));

        // compressor: X node balance, log law with its series departure.
        // cx lets the node slew when the feedback current outruns the
        // input on a large fast swing, where the balance has no solution.
        ic = iu * limexp(V(jc) / vtl);
        is = iu * limexp(V(je) / vtl);
        I(jc) <+ ic + is - iin + cx * ddt(V(jc));
        I(jc) <+ white_noise(sw, "input_white");
        I(jc) <+ flicker_noise(kf, 1.0, "input_flicker");
        vc = V(jc) + rs * ic;

        // lossy integrators, each charged by 2 IU and discharged by IU and its element
        ia1 = iu * limexp((V(s1) + vc) / vti);
        ia2 = iu * limexp((V(s2) - V(s1)) / vti);
        I(s1) <+ c * ddt(V(s1)) - iu + ia1;
        I(s2) <+ c * ddt(V(s2)) - iu + ia2;

        // expander and feedback element: the same law, solved for the state current
        I(je) <+ V(je) + rs * is + V(s2);

        // four output elements into the load
        iout = 4.0 * (1.0 + gain_err) * is * en;
        I(VDD, OUT) <+ iout;
        I(OUT, VSS) <+ V(OUT, VSS) / rl;

        // READY follows PD at once; the wake-up sequence is not modelled
        V(READY, VSS) <+ en * vdd;
    end
endmodule
