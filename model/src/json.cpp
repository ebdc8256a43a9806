#include "json.hpp"

#include <cctype>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace zintap {

class JsonParser {
public:
    explicit JsonParser(const std::string& text) : text_(text) {}

    Json document() {
        Json value = parse_value("");
        skip();
        if (pos_ != text_.size()) fail("text after the document");
        return value;
    }

private:
    const std::string& text_;
    size_t pos_ = 0;

    [[noreturn]] void fail(const std::string& what) {
        throw std::runtime_error("json: " + what + " at offset " + std::to_string(pos_));
    }

    void skip() {
        while (pos_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[pos_]))) pos_++;
    }

    bool take(char c) {
        skip();
        if (pos_ < text_.size() && text_[pos_] == c) {
            pos_++;
            return true;
        }
        return false;
    }

    void expect(char c) {
        if (!take(c)) fail(std::string("expected '") + c + "'");
    }

    std::string parse_string() {
        expect('"');
        std::string out;
        while (pos_ < text_.size() && text_[pos_] != '"') {
            char c = text_[pos_++];
            if (c == '\\') {
                if (pos_ >= text_.size()) fail("unterminated escape");
                char e = text_[pos_++];
                switch (e) {
                    case 'n': out += '\n'; break;
                    case 't': out += '\t'; break;
                    case 'u': pos_ += 4; out += '?'; break;
                    default: out += e;
                }
            } else {
                out += c;
            }
        }
        if (pos_ >= text_.size()) fail("unterminated string");
        pos_++;
        return out;
    }

    Json parse_value(const std::string& where) {
        Json value;
        value.where_ = where;
        skip();
        if (pos_ >= text_.size()) fail("unexpected end");
        char c = text_[pos_];
        if (c == '{') {
            pos_++;
            value.kind_ = Json::Kind::Object;
            if (take('}')) return value;
            do {
                skip();
                std::string key = parse_string();
                expect(':');
                value.fields_[key] = parse_value(where + "." + key);
            } while (take(','));
            expect('}');
        } else if (c == '[') {
            pos_++;
            value.kind_ = Json::Kind::Array;
            if (take(']')) return value;
            do {
                value.items_.push_back(parse_value(where + "[" + std::to_string(value.items_.size()) + "]"));
            } while (take(','));
            expect(']');
        } else if (c == '"') {
            value.kind_ = Json::Kind::String;
            value.string_ = parse_string();
        } else if (text_.compare(pos_, 4, "true") == 0 || text_.compare(pos_, 5, "false") == 0) {
            value.kind_ = Json::Kind::Bool;
            value.number_ = text_[pos_] == 't';
            pos_ += text_[pos_] == 't' ? 4 : 5;
        } else if (text_.compare(pos_, 4, "null") == 0) {
            pos_ += 4;
        } else {
            const char* start = text_.c_str() + pos_;
            char* end = nullptr;
            value.number_ = std::strtod(start, &end);
            if (end == start) fail("not a value");
            value.kind_ = Json::Kind::Number;
            pos_ += size_t(end - start);
        }
        return value;
    }
};

Json Json::parse(const std::string& text) { return JsonParser(text).document(); }

Json Json::load(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::stringstream buffer;
    buffer << in.rdbuf();
    try {
        return parse(buffer.str());
    } catch (const std::runtime_error& e) {
        throw std::runtime_error(path + ": " + e.what());
    }
}

bool Json::has(const std::string& key) const { return kind_ == Kind::Object && fields_.count(key); }

const Json& Json::operator[](const std::string& key) const {
    if (kind_ != Kind::Object) throw std::runtime_error("json: " + where_ + " is not an object");
    auto it = fields_.find(key);
    if (it == fields_.end()) throw std::runtime_error("json: no field " + where_ + "." + key);
    return it->second;
}

const Json& Json::operator[](size_t index) const {
    if (kind_ != Kind::Array || index >= items_.size())
        throw std::runtime_error("json: " + where_ + " has no item " + std::to_string(index));
    return items_[index];
}

size_t Json::size() const {
    if (kind_ != Kind::Array) throw std::runtime_error("json: " + where_ + " is not an array");
    return items_.size();
}

double Json::number() const {
    if (kind_ != Kind::Number) throw std::runtime_error("json: " + where_ + " is not a number");
    return number_;
}

const std::string& Json::string() const {
    if (kind_ != Kind::String) throw std::runtime_error("json: " + where_ + " is not a string");
    return string_;
}

std::vector<double> Json::numbers() const {
    std::vector<double> out;
    for (size_t i = 0; i < size(); i++) out.push_back(items_[i].number());
    return out;
}

}  // namespace zintap
