import numpy as np


def rows(path, lines, width, error, mismatch) -> np.ndarray:
    """Float rows from (line number, fields) pairs of a whitespace table.

    A row that is not `width` fields wide raises `error` with `mismatch` filled in ({found} and {width}), so
    that each reader can say where its width comes from. A field that is not a number or a value that is not
    finite raises `error` too.
    """
    data = []
    for number, fields in lines:
        if len(fields) != width:
            raise error(f"{path}, line {number}: " + mismatch.format(found=len(fields), width=width))
        try:
            data.append([float(field) for field in fields])
        except ValueError:
            raise error(f"{path}, line {number}: not a number in {' '.join(fields)!r}") from None
    data = np.array(data)
    if not np.all(np.isfinite(data)):
        raise error(f"{path}: a value is NaN or infinite")
    return data
