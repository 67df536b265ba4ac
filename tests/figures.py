def figures(text):
    """The 'name = number' lines that a command prints, as a dict."""
    result = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result
