"""Data-weighted averaging reference for the element encoder."""

ELEMENTS = 15


def rotate(pointer, code):
    """Elements chosen for a code from a pointer, and the next pointer."""
    chosen = [(pointer + i) % ELEMENTS for i in range(code)]
    return sorted(chosen), (pointer + code) % ELEMENTS


def selections(codes, pointer=0):
    """Selected element sets, one a code, starting from a pointer."""
    result = []
    for code in codes:
        if not 0 <= code <= ELEMENTS:
            raise ValueError(f"code {code} outside 0..{ELEMENTS}")
        chosen, pointer = rotate(pointer, code)
        result.append(chosen)
    return result


def as_bits(chosen):
    """15-bit selection vector of a set of elements."""
    return [1 if i in chosen else 0 for i in range(ELEMENTS)]
