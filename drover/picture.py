# Layout picture
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def render(gds, png, size=1400):
    props = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not props.is_file():
        raise FileNotFoundError(f"layer properties missing: {props}")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.load_layer_props(str(props))
    view.zoom_fit()
    view.save_image(str(png), size, size)
    print(f"drover picture: wrote {png}")


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
