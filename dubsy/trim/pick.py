"""Trim code of a row from its gm errors: the minimax pick and the successive-approximation search."""


class PickError(ValueError):
    pass


def worst(values):
    if not values:
        raise PickError("a code with no gm error to judge")
    return max(abs(value) for value in values)


def pick_code(errors):
    """The code whose largest gm error over supply and temperature is smallest (errors: code -> values).

    A tie goes to the lower code.
    """
    if not errors:
        raise PickError("no code to pick from")
    largest = {code: worst(values) for code, values in errors.items()}
    return min(sorted(largest), key=lambda code: largest[code])


def search(evaluate, bits):
    """Successive approximation over the bits on the middle of each code's error range, then the better
    of the last code and the one above it. A high bit raises gm, so a bit stays set while gm is still low.

    Returns the code and the number of codes evaluated.
    """
    seen = {}

    def errors(code):
        if code not in seen:
            seen[code] = list(evaluate(code))
            worst(seen[code])
        return seen[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        values = errors(trial)
        if max(values) + min(values) < 0:
            code = trial
    candidates = [code, code + 1] if code + 1 < 1 << bits else [code]
    return pick_code({candidate: errors(candidate) for candidate in candidates}), len(seen)
