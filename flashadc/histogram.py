import numpy as np

from flashadc.sinefit import CODE_COUNT, check_codes

LAST_CODE = CODE_COUNT - 1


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


def linearity(ramp_codes):
    """Transition levels, DNL and INL from the code counts of a linear ramp.

    Transition k lies between codes k - 1 and k. Levels, DNL and INL are in LSB of the
    end-point line through the first and the last transition, so transition k ideally sits at k."""
    counts = code_counts(ramp_codes)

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
