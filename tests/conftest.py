# Listed misses
from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"
PREFIX = "drover:miss:"


def listed_misses(path=PENDING):
    """Test names listed as drover:miss:NAME in signoff/pending, with their reasons."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split(maxsplit=1)
        if words and words[0].startswith(PREFIX):
            found[words[0][len(PREFIX):]] = words[1] if len(words) > 1 else ""
    return found


def pytest_collection_modifyitems(config, items):
    # Mark every listed miss as an expected failure, which fails the run again once it passes
    misses = listed_misses()
    for item in items:
        name = getattr(item, "originalname", None) or item.name
        if name in misses:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {misses[name]}", strict=True))
