// Trimmed amplifier macromodel

`include "constants.vams"
`include "disciplines.vams"

module trimbuf(vdd, vss, inp, inm, out, fg_a, fg_b, cg, tun_a, tun_b);
    inout vdd, vss, inp, inm, out, fg_a, fg_b, cg;
    input tun_a, tun_b;
    electrical vdd, vss, inp, inm, out, fg_a, fg_b, cg, tun_a, tun_b;
    electrical dominant;

    // Stored charge (fC) as programmed, and the charge that recalibration added (fC)
    (* type="instance" *) parameter real q_a = 1276.0;
    (* type="instance" *) parameter real q_b = 1276.0;
    parameter real cfg = 1.45e-12 from (0:inf);

    // Charge loss, as fg_store: qloss10 fC in 10 years at tleak, growing as age^loss_exp,
    // with the Arrhenius factor of activation (K) for other temperatures
    parameter real qloss10 = 180.0 from [0:inf);
    parameter real loss_exp = 0.55 from (0:1];
    parameter real tleak = 398.15 from (0:inf);
    parameter real activation = 12765.0 from [0:inf);
    (* type="instance" *) parameter real age = 0.0 from [0:inf);
    (* type="instance" *) parameter real age_temp = 125.0 from (-273.15:inf);
    (* type="instance" *) parameter real loss_ratio = 1.0 from [0:inf);
    (* type="instance" *) parameter real aging = 1.0 from [0:inf);

    // Tunnelling junction, as fg_store: tun_rate fC/us while tun is above tun_vth
    (* type="instance" *) parameter real tun_rate = 5.0 from [0:inf);
    parameter real tun_vth = 1.5;
    parameter real tun_width = 0.02 from (0:inf);

    // Shunt law
    parameter real beta0 = 1.6e-5 from (0:inf);
    parameter real bex = 0.0;
    parameter real vth0 = 0.55;
    parameter real tcv = -8e-4;
    parameter real tcv2 = 0.0;
    parameter real nsh0 = 1.4 from (0:inf);
    parameter real tcnsh = 0.0;
    parameter real theta0 = 0.0;
    parameter real tctheta = 0.0;

    // Tail, replica mirror and input pair
    parameter real itail0 = 12e-6 from (0:inf);
    parameter real tex = 1.0;
    parameter real krep = 1.0 from [0:inf);
    parameter real np0 = 1.3 from (0:inf);
    parameter real tcnp = 0.0;
    parameter real tcnp2 = 0.0;

    // Input offset over temperature
    parameter real vos0 = 0.0;
    parameter real vos1 = 0.0;
    parameter real vos2 = 0.0;
    parameter real vos3 = 0.0;

    // Gain and dominant pole
    parameter real a0 = 3e4 from (1:inf);
    parameter real cc = 2e-12 from (0:inf);

    parameter real tnom = 27.0;

    real kelvin, delta, vt, ratio;
    real years, lost, lost_a, lost_b, tun_on_a, tun_on_b;
    real slope, vth, theta, beta, soft_a, soft_b;
    real shunt_a, shunt_b, tail, np, gm1, vos, vd;

    analog begin
        kelvin = $temperature;
        delta = kelvin - (tnom + `P_CELSIUS0);
        vt = $vt;
        ratio = kelvin / (tnom + `P_CELSIUS0);

        // Age in years at tleak: the years at age_temp before the simulation, then the
        // simulated time. A long record sets aging to the seconds of storage per simulated
        // second, because the loop's time constants would hold a transient of years to
        // steps of seconds. A pass sets aging to 1, in which its own second is nothing.
        years = age * exp(-activation * (1.0 / (age_temp + `P_CELSIUS0) - 1.0 / tleak))
            + idt(aging * exp(-activation * (1.0 / kelvin - 1.0 / tleak)), 0.0) / 3.156e7;

        // Charge lost (fC) by cell b, and loss_ratio times as much by cell a. The floor of
        // 1e-15 keeps the slope of the power law finite at age zero; it is 1e-6 fC.
        lost = qloss10 * pow(years / 10.0 + 1e-15, loss_exp);
        lost_a = loss_ratio * lost;
        lost_b = lost;

        // Tunnelling adds charge at tun_rate while a tun input is high
        tun_on_a = 0.5 * (1.0 + tanh((V(tun_a, vss) - tun_vth) / tun_width));
        tun_on_b = 0.5 * (1.0 + tanh((V(tun_b, vss) - tun_vth) / tun_width));

        // Hold each gate at its charge
        V(fg_a, cg) <+ ((q_a - lost_a) * 1e-15 + idt(tun_rate * 1e-9 * tun_on_a, 0.0)) / cfg;
        V(fg_b, cg) <+ ((q_b - lost_b) * 1e-15 + idt(tun_rate * 1e-9 * tun_on_b, 0.0)) / cfg;

        // Shunt currents from the gate voltages
        slope = nsh0 + tcnsh * delta;
        vth = vth0 + tcv * delta + tcv2 * delta * delta;
        theta = theta0 + tctheta * delta;
        soft_a = ln(1.0 + limexp((V(fg_a, vss) - vth) / (2.0 * slope * vt)));
        soft_b = ln(1.0 + limexp((V(fg_b, vss) - vth) / (2.0 * slope * vt)));
        beta = beta0 * pow(ratio, -bex);
        shunt_a = 2.0 * slope * beta * vt * vt * soft_a * soft_a / (1.0 + theta * 2.0 * slope * vt * soft_a);
        shunt_b = 2.0 * slope * beta * vt * vt * soft_b * soft_b / (1.0 + theta * 2.0 * slope * vt * soft_b);

        // Add the replica currents to the tail, which sets gm1 in weak inversion
        tail = itail0 * pow(ratio, tex) + krep * (shunt_a + shunt_b);
        np = np0 + delta * (tcnp + delta * tcnp2);
        gm1 = tail / (2.0 * np * vt);

        // Refer the shunt imbalance to the input
        vos = vos0 + delta * (vos1 + delta * (vos2 + delta * vos3));
        vd = V(inp, inm) + vos + (shunt_a - shunt_b) / gm1;

        // Integrate on the Miller capacitor with finite gain
        I(dominant, vss) <+ -gm1 * vd + gm1 / a0 * V(dominant, vss) + ddt(cc * V(dominant, vss));
        V(out, vss) <+ V(dominant, vss);
    end
endmodule
