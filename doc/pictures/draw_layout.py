# ---------------------------------------------------------------------
# draw_layout.py    Picture of a built layout for the documents
# ---------------------------------------------------------------------

# Run with the Python that has the klayout module, from the project root:
#   $PYTHON_EXE doc/pictures/draw_layout.py build/gds/puf_sa.gds doc/pictures/puf_sa.png 500 1400

import sys

import klayout.lay as lay


# ---------------------------------------------------------------------
# Arguments
# ---------------------------------------------------------------------

if len(sys.argv) != 5:
    sys.exit("usage: draw_layout.py GDS PNG WIDTH HEIGHT")
gds, png = sys.argv[1], sys.argv[2]
width, height = int(sys.argv[3]), int(sys.argv[4])

# ---------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------

view = lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, width, height)
