"""Instance lines of the lane's cells in the characterisation decks, one function a cell."""

SEG_BITS = 10
SLICERS = ("de", "ee", "do", "eo")


def bus(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width - 1, -1, -1))


def tx_ser(name, d, dout, supply):
    return f"x{name} {d} clk1g clk1gb {dout} clk250 clk125 {supply} 0 tx_ser"


def tx_sst(name, din, seg, idle, pad, supply):
    return f"x{name} {din} {seg} {idle} {pad} {supply} 0 tx_sst"


def pad_esd(name, pad, supply):
    return f"x{name} {pad} {supply} 0 pad_esd"


def rx_term(name, pad, supply):
    return f"x{name} {pad} {supply} 0 rx_term"


def rx_fir(name, pad, dly, wt, vin, supply):
    return f"x{name} {pad} {dly} {wt} line_dc {vin} {supply} 0 rx_fir"


def rx_ref(name, thr, vref, vthr, supply):
    return f"x{name} {thr} {vref} {vthr} line_dc {supply} 0 rx_ref"


def rx_slicer(name, inp, inn, clk, trim, q, qb, supply):
    return f"x{name} {inp} {inn} {clk} {trim} {q} {qb} {supply} 0 rx_slicer"


def rx_pi(name, code, rst, clk, clkb, supply):
    return f"x{name} ck_i ck_q ck_ib ck_qb {code} {rst} {clk} {clkb} {supply} 0 rx_pi"


def rx_clkbuf(name, clk, clkb, even, odd, supply):
    return f"x{name} {clk} {clkb} {even} {odd} {supply} 0 rx_clkbuf"


def channel(near, far):
    """The victim in the middle, neighbours quiet in 50 ohm at both ends."""
    return ["ragg1_near agg1_near 0 50", "ragg2_near agg2_near 0 50",
            "ragg1_far agg1_far 0 50", "ragg2_far agg2_far 0 50",
            f"xchannel agg1_near {near} agg2_near agg1_far {far} agg2_far 0 channel_40mm"]
