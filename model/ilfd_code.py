# Slip-free codes at 4.0 GHz input on the ilfd bench: 9 at tt, 5 at ss, the whole bank at ff.
# An open run's far edge is placed 7 codes from its known edge, between the ss and tt widths.
RUN_WIDTH = 7

# ILFD code minus VCO code at 4.0 GHz: +1 at tt and ss and -2 at ff; the model bench shows the
# ILFD locked at this offset in every band at vmid (row ilfd_reset_offset)
RESET_OFFSET = 0

# Codes the controller's trim may walk each way from its start code
WALK_LIMIT = 6


def choose_code(clean, width, codes=16, low_open=None, high_open=None):
    """Code of the slip-free run with the largest margin to both slip edges.

    clean is the sorted list of consecutive slip-free codes found by walking
    up and down from a start code. A run that reaches code 0 or codes - 1 is
    cut by the bank, so that end is open and its edge is placed width codes
    from the other edge. low_open and high_open, when given, say which ends
    were cut instead, as the controller's walk limit cuts them too. Ties go
    to the lower code.
    """
    clean = [int(code) for code in clean]
    if not clean:
        raise ValueError("no slip-free ILFD code")
    if width < 1:
        raise ValueError(f"run width {width} is below one code")
    if any(b - a != 1 for a, b in zip(clean, clean[1:])):
        raise ValueError(f"slip-free codes {clean} are not consecutive and rising")
    if clean[0] < 0 or clean[-1] > codes - 1:
        raise ValueError(f"slip-free codes {clean} lie outside the bank 0 to {codes - 1}")

    # Slip edges half a code beyond the run
    low_edge = clean[0] - 0.5
    high_edge = clean[-1] + 0.5
    low_cut = clean[0] == 0 if low_open is None else bool(low_open)
    high_cut = clean[-1] == codes - 1 if high_open is None else bool(high_open)
    if low_cut and not high_cut:
        low_edge = min(low_edge, high_edge - width)
    elif high_cut and not low_cut:
        high_edge = max(high_edge, low_edge + width)

    def margin(code):
        return min(code - low_edge, high_edge - code)

    return max(clean, key=lambda code: (margin(code), -code))


def slip_free_run(locked, start, limit=16, codes=16):
    """Consecutive slip-free codes around start, with locked(code) the verdict of one trial.

    The first clean code is looked for outward from start. Each end is then found by
    steps of two codes and the code between, which assumes that the run has no hole.
    The bank end counts as the end of a run. Returns [] when no code within limit locks.
    """
    order = [start + step * sign for step in range(limit) for sign in ((1, -1) if step else (1,))]
    first = next((code for code in order if 0 <= code < codes and locked(code)), None)
    if first is None:
        return []
    ends = []
    for direction in (-1, 1):
        good = first
        while True:
            probe = good + 2 * direction
            if not 0 <= probe < codes:
                probe = good + direction
                if not 0 <= probe < codes or not locked(probe):
                    break
                good = probe
                continue
            if locked(probe):
                good = probe
                continue
            if locked(good + direction):
                good += direction
            break
        ends.append(good)
    return list(range(ends[0], ends[1] + 1))


def trim_walk(locked, start, width, limit=WALK_LIMIT, codes=16):
    """The controller's trim around start, with locked(code) the verdict of one closed-loop trial.

    start runs clean before the walk. The walk goes down one code a trial until a code fails or it
    reaches code 0 or limit codes below start, both of which leave the low end open. The upward
    walk then jumps to width - 2 codes above the low end, no further than limit codes above start
    and the bank, and goes on one code a trial. A jump that fails puts the ceiling below it, and the
    walk goes up again from start. Returns (low, high, low_open, high_open, trials), trials the codes
    tried in order, each with its verdict.
    """
    trials = []

    def trial(code):
        clean = bool(locked(code))
        trials.append((code, clean))
        return clean

    floor = max(start - limit, 0)
    low = start
    while low > floor and trial(low - 1):
        low -= 1

    ceiling, ceiling_open = min(start + limit, codes - 1), True
    high = start
    jump = min(low + width - 2, ceiling)
    if jump > high + 1:
        if trial(jump):
            high = jump
        else:
            ceiling, ceiling_open = jump - 1, False
    while high < ceiling and trial(high + 1):
        high += 1
    return low, high, low == floor, high == ceiling and ceiling_open, trials
