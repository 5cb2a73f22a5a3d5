#include "dump.hpp"

#include "fileio.hpp"

#include <stdexcept>
#include <string>

#include <nlohmann/json.hpp>

namespace pix {
namespace {

using Json = nlohmann::ordered_json;  // keeps the key order of the format

Json layer_pair(const LayerMap& layers, const std::string& name) {
    auto found = layers.find(name);
    if (found == layers.end())
        throw std::runtime_error("dump: layer '" + name + "' not in the layer map");
    return Json::array({found->second.layer, found->second.datatype});
}

std::string entries(const std::string& key, const Json& list) {
    if (list.empty())
        return " \"" + key + "\": []";
    std::string text = " \"" + key + "\": [\n";
    for (std::size_t i = 0; i < list.size(); ++i)
        text += "  " + list[i].dump() + (i + 1 < list.size() ? ",\n" : "\n");
    return text + " ]";
}

std::string dump_text(const CellLayout& cell, const LayerMap& layers) {
    Json shapes = Json::array();
    for (const Shape& shape : cell.shapes) {
        const Rect& box = shape.box;
        shapes.push_back({{"layer", layer_pair(layers, shape.layer)},
                          {"box", Json::array({box.x0, box.y0, box.x1, box.y1})}});
    }

    Json labels = Json::array();
    for (const Label& label : cell.labels)
        labels.push_back({{"layer", layer_pair(layers, label.layer)},
                          {"text", label.text},
                          {"x", label.x},
                          {"y", label.y}});

    Json pins = Json::array();
    for (const Pin& pin : cell.pins) {
        Json access = Json::array();
        for (const AccessPoint& point : pin.access)
            access.push_back(Json::array({point.x, point.y}));
        pins.push_back({{"name", pin.name}, {"access", access}});
    }

    // One entry a line keeps the file readable and its diffs short.
    std::string text = "{\"generator\": \"pixgen\",\n";
    text += " \"cell\": " + Json(cell.name).dump() + ",\n";
    text += " \"dbu_um\": 0.001,\n";
    text += " \"width\": " + std::to_string(cell.width) + ",\n";
    text += " \"height\": " + std::to_string(cell.height) + ",\n";
    text += entries("shapes", shapes) + ",\n";
    text += entries("labels", labels) + ",\n";
    text += entries("pins", pins) + "\n";
    text += "}\n";
    return text;
}

}  // namespace

std::string dump_json(const CellLayout& cell, const LayerMap& layers) {
    try {
        return dump_text(cell, layers);
    } catch (const nlohmann::json::exception& error) {
        throw std::runtime_error("dump: " + cell.name + ": " + error.what());
    }
}

void write_dump(const CellLayout& cell, const LayerMap& layers, const std::string& path) {
    std::string text = dump_json(cell, layers);

    write_file(path, text, "dump");
}

}  // namespace pix
