#pragma once

#include <map>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace zintap {

// Small JSON reader for the fit and noise files: objects, arrays, numbers,
// strings, true, false and null.
class Json {
public:
    enum class Kind { Null, Bool, Number, String, Array, Object };

    static Json parse(const std::string& text);
    static Json load(const std::string& path);

    Kind kind() const { return kind_; }
    bool has(const std::string& key) const;
    const Json& operator[](const std::string& key) const;
    const Json& operator[](size_t index) const;
    size_t size() const;
    double number() const;
    const std::string& string() const;
    std::vector<double> numbers() const;

private:
    Kind kind_ = Kind::Null;
    double number_ = 0;
    std::string string_;
    std::vector<Json> items_;
    std::map<std::string, Json> fields_;
    std::string where_;

    friend class JsonParser;
};

}  // namespace zintap
