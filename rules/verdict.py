# The verdict of a rule check over GDS files, shared by the scripts in rules/

def emit(text):
    print(text, flush=True)


def run(paths, check):
    """Runs check(path) -> (findings, errors) on each file, prints every line and a verdict for each file, and
    returns the exit status: 0 clean, 1 findings, 2 errors. A crash counts as an error, never as a finding."""
    status = 0
    for path in paths:
        try:
            findings, errors = check(path)
        except Exception as error:
            findings, errors = [], [f"{path}: error: check crashed: {type(error).__name__}: {error}"]
        for line in findings + errors:
            emit(line)
        if errors:
            status = 2
            word = "error"
        elif findings:
            status = max(status, 1)
            word = "fail"
        else:
            word = "clean"
        emit(f"{path}: {word}, {len(findings)} findings, {len(errors)} errors")
    return status
