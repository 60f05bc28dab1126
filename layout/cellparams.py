GRID = 0.005

SCALE = {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3}


def snap(value):
    return round(value / GRID) * GRID


def microns(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]] * 1e6
    return float(text) * 1e6


# instance parameter value, one a line
def read_params(path):
    table = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith('#'):
                continue
            instance, name, value = words[:3]
            table[(instance.lower(), name)] = value
    return table
