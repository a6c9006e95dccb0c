from .logic_cells import (HIGH_STRIPE, LI_END, LICON, LOW_STRIPE, M1_VIA, M3_VIA2, MCON, N_BASE, NPC_ENCLOSURE,
                          P_BASE, POLY_CONTACT_END, POLY_END, POLY_MARGIN, ROW_HEIGHT, SD, STUB, VIA1, VIA2,
                          _column, _finish)

WN = 420
WP = 840
L = 150
PITCH = L + SD
BREAK = 610                    # column to column across a diffusion break, difftap.3 between

# Each chain is one strip of diffusion, left to right, in which contact columns
# and gates alternate. A pair gives the n and the p net, and a single name
# stands for both.
CHAINS = (
    (("QB", "VOUT"), "s1", ("s_stack", "QB"), "CLRB", ("VSS", "VOUT"), "QB", "Q", ("ckb", "CK"), "s1",
     ("CK", "ckb"), "m3", ("CK", "ckb"), "m1", ("ckb", "CK"), "D"),
    ("ckb", "CK", ("VSS", "VOUT")),
    ("m3", "m2", ("VSS", "VOUT"), "CLRB", ("m_stack", "m2"), "m1", ("m2", "VOUT")),
)
SUPPLIES = {"VSS", "VOUT"}
UNCONTACTED = {"m_stack", "s_stack"}     # nodes inside an nfet stack

# met1 track of the n-side and of the p-side contacts of each net. A split gate
# needs its p contact two tracks above its n contact, and the transmission
# gates put CK on the n side of some gates and on the p side of others, so CK
# has two tracks. The met3 stub of the CK pin joins them.
TRACKS = {"QB": (0, 0), "CK": (0, 5), "m2": (0, 0), "s1": (1, 1), "m3": (1, 1), "CLRB": (2, 2),
          "ckb": (3, 3), "m1": (4, 4)}
PIN_COLUMNS = {"D": 7, "CK": 9, "CLRB": 11, "Q": 3, "QB": 1}   # on a riser of the net, or a supply column

# TRACKS AND RISERS
N_HIGH = N_BASE + WN
P_LOW = P_BASE - WP
TRACK_BASE = N_HIGH + 290                # li of a track-0 gate contact 0.17 um above the n columns' li
TRACK_PITCH = 400
TRACK_HALF = 130                         # met1 track, via1 enclosed 0.055 um across it
TRACK_END = 160                          # met1 past a via1 along a track
TRACK_SPACE = 140
RISER_HALF = 160                         # met2 riser, via1 enclosed 0.085 um across it
RISER_END = VIA1 // 2 + 55
PAD_HALF = 130                           # met1 over a contact column
PIN_PAD = (140, 185)                     # met2 half sizes under a stacked via1 and via2
PIN_VIA2_Y = 3700                        # via2 centre on a riser pin


def _track_y(track):
    return TRACK_BASE + track * TRACK_PITCH


def _pair(item):
    return item if isinstance(item, tuple) else (item, item)


def _layout():
    """Column and gate positions with their (n, p) nets."""
    columns, gates = [], []
    x = 0
    for index, chain in enumerate(CHAINS):
        if index:
            x += BREAK
        for position, item in enumerate(chain):
            if position % 2 == 0:
                columns.append((x, _pair(item)))
            else:
                gates.append((x + PITCH // 2, _pair(item)))
                x += PITCH
    return columns, gates


def _via1(add, x, y):
    add(("via", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2))


def _gate_contact(add, x, y):
    """Poly licon centred on a track, with li and an mcon under the track."""
    add(("poly", x - LICON // 2 - POLY_MARGIN, y - LICON // 2 - POLY_CONTACT_END,
         x + LICON // 2 + POLY_MARGIN, y + LICON // 2 + POLY_CONTACT_END))
    add(("licon", x - LICON // 2, y - LICON // 2, x + LICON // 2, y + LICON // 2))
    add(("li", x - LICON // 2, y - LICON // 2 - LI_END, x + LICON // 2, y + LICON // 2 + LI_END))
    add(("mcon", x - MCON // 2, y - MCON // 2, x + MCON // 2, y + MCON // 2))


def plan_dffr():
    """D flop, Q follows D on the rising CK edge, CLRB low clears; pins D, CK, CLRB, Q, QB."""
    shapes = []
    add = shapes.append
    columns, gates = _layout()
    taps = {}                  # track -> {net: [x of each via1 or mcon]}
    risers = {}                # column x -> (net, low, high) of its met2

    def contact(net, track, x):
        taps.setdefault(track, {}).setdefault(net, []).append(x)
        return _track_y(track)

    def tap(net, track, x):
        y = contact(net, track, x)
        _via1(add, x, y)
        return y

    # DIFFUSION
    start = 0
    for chain in CHAINS:
        count = (len(chain) - 1) // 2
        left = columns[start][0] - SD // 2
        right = columns[start + count][0] + SD // 2
        add(("diff", left, N_BASE, right, N_HIGH))
        add(("diff", left, P_LOW, right, P_BASE))
        start += count + 1

    # CONTACT COLUMNS AND RISERS
    n_via = (N_BASE + N_HIGH) // 2
    pad_reach = VIA1 // 2 + M1_VIA
    for x, (n_net, p_net) in columns:
        n_wired = n_net not in SUPPLIES | UNCONTACTED
        p_wired = p_net not in SUPPLIES
        if n_net not in UNCONTACTED:
            _, last = _column(add, x, N_BASE, N_HIGH, n_wired)
            if n_wired:
                add(("met1", x - PAD_HALF, n_via - pad_reach, x + PAD_HALF, n_via + pad_reach))
                _via1(add, x, n_via)
            else:
                add(("li", x - LICON // 2, LOW_STRIPE[0], x + LICON // 2, last + LI_END))
        first, last = _column(add, x, P_LOW, P_BASE, p_wired)
        p_via = first + LICON // 2
        if p_wired:
            add(("met1", x - PAD_HALF, p_via - pad_reach, x + PAD_HALF, last + 60))
            _via1(add, x, p_via)
        else:
            add(("li", x - LICON // 2, first - LI_END, x + LICON // 2, HIGH_STRIPE[1]))

        # a riser from n to p taps every track of its net, a one-sided riser stops at its track
        if n_wired and n_net == p_net:
            for track in sorted(set(TRACKS.get(n_net, ()))):
                tap(n_net, track, x)
            risers[x] = (n_net, n_via - RISER_END, p_via + RISER_END)
        elif n_wired:
            y = tap(n_net, TRACKS[n_net][0], x)
            risers[x] = (n_net, n_via - RISER_END, y + RISER_END)
        elif p_wired:
            y = tap(p_net, TRACKS[p_net][1], x)
            risers[x] = (p_net, y - RISER_END, p_via + RISER_END)
    for x, (_, low, high) in risers.items():
        add(("met2", x - RISER_HALF, low, x + RISER_HALF, high))

    # GATES
    poly_low, poly_high = N_BASE - POLY_END, P_BASE + POLY_END
    contacts = []
    for x, (n_net, p_net) in gates:
        left = x - L // 2
        if n_net == p_net:
            y = contact(n_net, TRACKS[n_net][0], x)
            add(("poly", left, poly_low, left + L, poly_high))
            contacts.append((x, y))
            continue
        n_y, p_y = contact(n_net, TRACKS[n_net][0], x), contact(p_net, TRACKS[p_net][1], x)
        if p_y - n_y < 2 * TRACK_PITCH:
            raise ValueError(f"gate at {x} nm: its p contact must sit two tracks above its n contact")
        add(("poly", left, poly_low, left + L, n_y + LICON // 2 + POLY_CONTACT_END))
        add(("poly", left, p_y - LICON // 2 - POLY_CONTACT_END, left + L, poly_high))
        contacts += [(x, n_y), (x, p_y)]
    for x, y in contacts:
        _gate_contact(add, x, y)

    # One npc block covers every poly licon, because separate ones would sit
    # closer together than npc.2 allows.
    xs = [x for x, _ in contacts]
    ys = [y for _, y in contacts]
    reach = LICON // 2 + NPC_ENCLOSURE
    add(("npc", min(xs) - reach, min(ys) - reach, max(xs) + reach, max(ys) + reach))

    # PINS
    pins = {}
    for pin, index in PIN_COLUMNS.items():
        x = columns[index][0]
        pins[pin] = x
        if x in risers:
            if risers[x][0] != pin:
                raise ValueError(f"pin {pin} sits on the riser of {risers[x][0]}")
            levels = [PIN_VIA2_Y]
        else:
            levels = [tap(pin, track, x) for track in sorted(set(TRACKS[pin]))]
            for y in levels:
                add(("met2", x - PIN_PAD[0], y - PIN_PAD[1], x + PIN_PAD[0], y + PIN_PAD[1]))
        for y in levels:
            add(("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2))
        add(("met3", x - STUB // 2, min(levels) - VIA2 // 2 - M3_VIA2, x + STUB // 2, ROW_HEIGHT))

    # TRACKS
    for track, nets in sorted(taps.items()):
        y = _track_y(track)
        spans = sorted((min(xs) - TRACK_END, max(xs) + TRACK_END, net) for net, xs in nets.items())
        for (_, right, net), (left, _, other) in zip(spans, spans[1:]):
            if left - right < TRACK_SPACE:
                raise ValueError(f"{net} and {other} meet on track {track}")
        for left, right, _ in spans:
            add(("met1", left, y - TRACK_HALF, right, y + TRACK_HALF))

    return _finish("dffr", shapes, {pin: pins[pin] for pin in ("D", "CK", "CLRB", "Q", "QB")})
