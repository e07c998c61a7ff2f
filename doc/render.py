# Render a GDS cell to PNG for the docs: klayout -zz -r doc/render.py -rd gds=F -rd out=F.png
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
lyp = __import__("os").environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A/libs.tech/klayout/tech/sky130A.lyp"
try:
    view.load_layer_props(lyp)
except Exception:
    view.add_missing_layers()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image(out, int(globals().get("width", 640)), int(globals().get("height", 480)))
