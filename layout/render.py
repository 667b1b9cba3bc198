"""Picture of a drawn cell for the documents."""

import sys

import klayout.lay as lay


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(200, int(width * box.height() / box.width()) + 40)
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
