import numpy as np

from flashadc.sinefit import CODE_COUNT, check_codes

LAST_CODE = CODE_COUNT - 1
MINIMUM_MEAN_HITS = 16  # per inner code, for a DNL step of 1/16 LSB
LIMIT_LSB = 0.5  # of the DNL and INL rows


def code_counts(ramp_codes):
    if ramp_codes is None:
        raise ValueError("no ramp codes given")
    if np.asarray(ramp_codes).size == 0:
        raise ValueError("the ramp holds no codes, so the histogram is empty")
    codes = check_codes(ramp_codes, minimum=1)
    counts = np.bincount(codes, minlength=CODE_COUNT)

    if counts[0] == 0:
        raise ValueError("code 0 never occurs, so the ramp does not overdrive the low end")
    if counts[LAST_CODE] == 0:
        raise ValueError(f"code {LAST_CODE} never occurs, so the ramp does not overdrive the high end")
    if counts[1:LAST_CODE].sum() == 0:
        raise ValueError(f"no code between 1 and {LAST_CODE - 1} occurs")
    return counts


def check_ramp(counts):
    inner = counts[1:LAST_CODE]
    if inner.mean() < MINIMUM_MEAN_HITS:
        raise ValueError(
            f"the inner codes get {inner.mean():.1f} hits on average, at least {MINIMUM_MEAN_HITS} are needed"
        )

    # We refuse a sine's histogram rather than correct it with the arcsine density, since the
    # model bench drives a ramp. An ideal quantizer fed a sine fills its outer codes most. On the
    # end-point line the outer quarters of the inner codes span 14 + INL(8) - INL(24) LSB and the
    # middle half 16 - INL(8) + INL(24) LSB, so an INL within the limit bounds the ratio of their
    # mean counts at 16 / 14. A DNL within the limit alone would allow 2.7, which no sine that
    # reaches both end codes gives.
    quarter = len(inner) // 4
    outer = np.concatenate([inner[:quarter], inner[-quarter:]])
    middle = inner[quarter:-quarter]
    slack = 2 * LIMIT_LSB
    allowed = (1 + slack / outer.size) / (1 - slack / middle.size)
    ratio = outer.mean() / middle.mean() if middle.sum() else np.inf
    if ratio > allowed:
        raise ValueError(
            f"the outer quarters of the inner codes get {ratio:.3f} times the hits of the middle half, "
            f"more than the {allowed:.3f} that an INL of {LIMIT_LSB} LSB allows, "
            "so the input looks like a sine and not a ramp"
        )


def linearity(ramp_codes):
    """Transition levels, DNL and INL from the code counts of a linear ramp.

    Transition k lies between codes k - 1 and k. Levels, DNL and INL are in LSB of the
    end-point line through the first and the last transition, so transition k ideally sits at k."""
    counts = code_counts(ramp_codes)
    check_ramp(counts)

    # The transition from k - 1 to k sits after every sample below code k, which is the
    # estimate of Characterization and Analysis Methods of Analog-to-Digital Converters, section 2.3.
    transition_samples = np.cumsum(counts)[:LAST_CODE]
    lsb_samples = (transition_samples[-1] - transition_samples[0]) / (LAST_CODE - 1)
    levels = 1 + (transition_samples - transition_samples[0]) / lsb_samples

    # end-point line
    dnl = counts[1:LAST_CODE] / lsb_samples - 1
    inl = levels - np.arange(1, CODE_COUNT)

    worst_dnl = int(np.argmax(np.abs(dnl)))
    worst_inl = int(np.argmax(np.abs(inl)))
    return {
        "counts": counts,
        "transition_samples": transition_samples,
        "transition_levels_lsb": levels,
        "lsb_samples": float(lsb_samples),
        "dnl_lsb": dnl,
        "inl_lsb": inl,
        "worst_dnl_lsb": float(abs(dnl[worst_dnl])),
        "worst_dnl_code": worst_dnl + 1,
        "worst_inl_lsb": float(abs(inl[worst_inl])),
        "worst_inl_transition": worst_inl + 1,
    }
