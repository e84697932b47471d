import argparse

import klayout.lay as lay

parser = argparse.ArgumentParser()
parser.add_argument("gds")
parser.add_argument("png")
parser.add_argument("--width", type=int, default=900)
arguments = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(arguments.gds)
view.max_hier()

# The image takes the block's aspect ratio
box = view.active_cellview().cell.dbbox()
height = max(1, round(arguments.width * box.height() / box.width()))
view.zoom_fit()
view.save_image(arguments.png, arguments.width, height)
