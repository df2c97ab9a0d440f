#include "verilog.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <iterator>
#include <map>
#include <set>
#include <vector>

#include "error.hpp"

namespace gird {

namespace {

const std::set<std::string> direction_words = {"input", "output", "inout"};

// statements of a model body that say nothing about port directions
const std::set<std::string> skipped = {"assign", "wire", "reg", "supply0", "supply1", "and", "or", "nand", "nor",
                                       "xor", "xnor", "not", "buf", "bufif0", "bufif1", "notif0", "notif1"};

const std::set<std::string> directives = {"timescale", "default_nettype", "celldefine", "endcelldefine"};

bool word_start(char c) { return std::isalpha((unsigned char)c) || c == '_'; }
bool word_char(char c) { return std::isalnum((unsigned char)c) || c == '_' || c == '$'; }

struct Token {
    std::string text;
    int line;
};

std::vector<Token> tokenize(const std::string &path, const std::string &text) {
    std::vector<Token> tokens;
    int line = 1;
    size_t i = 0, n = text.size();
    auto line_end = [&](size_t from) {
        size_t end = text.find('\n', from);
        return end == std::string::npos ? n : end;
    };
    while (i < n) {
        char c = text[i];
        if (c == '\n') {
            ++line;
            ++i;
            continue;
        }
        if (std::isspace((unsigned char)c)) {
            ++i;
            continue;
        }

        // comments
        if (text.compare(i, 2, "//") == 0) {
            i = line_end(i);
            continue;
        }
        if (text.compare(i, 2, "/*") == 0) {
            size_t end = text.find("*/", i + 2);
            if (end == std::string::npos)
                throw InputError(path, line, "a /* comment has no */");
            line += int(std::count(text.begin() + i, text.begin() + end, '\n'));
            i = end + 2;
            continue;
        }

        // compiler directives
        if (c == '`') {
            size_t j = i + 1;
            while (j < n && word_char(text[j]))
                ++j;
            std::string name = text.substr(i + 1, j - i - 1);
            if (!directives.count(name))
                throw InputError(path, line, "the directive `" + name + " is not supported");
            i = line_end(j);
            continue;
        }

        size_t j = i + 1;
        if (word_start(c))
            while (j < n && word_char(text[j]))
                ++j;
        tokens.push_back({text.substr(i, j - i), line});
        i = j;
    }
    return tokens;
}

struct Model {
    std::string name;
    int line = 0;
    std::vector<std::string> ports;
    std::map<std::string, std::string> directions;
    std::map<std::string, int> declared_at;
};

class Reader {
public:
    Reader(std::string path, std::vector<Token> tokens) : path(std::move(path)), tokens(std::move(tokens)) {}

    Model read(const std::string &cell) {
        Model m;
        bool found = false;
        while (more()) {
            int at_line = line();
            std::string word = next("a module");
            if (word != "module")
                throw InputError(path, at_line, "'" + word + "' stands outside a module");
            if (found)
                throw InputError(path, at_line, "only one module is allowed");
            found = true;
            m.line = at_line;
            header(m, cell);
            body(m);
        }
        if (!found)
            throw InputError(path, 0, "no module " + cell + " found");
        return m;
    }

private:
    std::string path;
    std::vector<Token> tokens;
    size_t at = 0;

    bool more() const { return at < tokens.size(); }
    const std::string &peek() const { return tokens[at].text; }

    // the line of the next token, or of the last one at the end of the file
    int line() const { return tokens.empty() ? 0 : tokens[std::min(at, tokens.size() - 1)].line; }

    [[noreturn]] void fail(const std::string &reason) const { throw InputError(path, line(), reason); }

    std::string next(const std::string &what) {
        if (!more())
            fail("the file ends before " + what);
        return tokens[at++].text;
    }

    bool take(const std::string &text) {
        if (more() && peek() == text) {
            ++at;
            return true;
        }
        return false;
    }

    std::string name(const std::string &what) {
        int at_line = line();
        std::string word = next(what);
        if (!word_start(word[0]) || word == "module" || word == "endmodule" || word == "wire" ||
            direction_words.count(word) || skipped.count(word))
            throw InputError(path, at_line, "expected " + what + ", not '" + word + "'");
        return word;
    }

    void declare(Model &m, const std::string &port, const std::string &direction, int at_line) {
        if (m.directions.count(port))
            throw InputError(path, at_line, "port " + port + " is declared twice");
        m.directions[port] = direction;
        m.declared_at[port] = at_line;
    }

    void header(Model &m, const std::string &cell) {
        m.name = name("a module name");
        if (m.name != cell)
            throw InputError(path, m.line, "module " + m.name + " does not match the cell " + cell);
        if (take("(") && !take(")")) {
            bool ansi = false, plain = false;
            std::string direction;
            do {
                int at_line = line();
                if (more() && direction_words.count(peek())) {
                    if (plain)
                        fail("the module header mixes port names with port declarations");
                    ansi = true;
                    direction = next("");
                    take("wire") || take("reg");
                } else if (!ansi) {
                    plain = true;
                }
                std::string port = name("a port name");
                if (std::find(m.ports.begin(), m.ports.end(), port) != m.ports.end())
                    throw InputError(path, at_line, "port " + port + " is listed twice in the module header");
                m.ports.push_back(port);
                if (ansi)
                    declare(m, port, direction, at_line);
            } while (take(","));
            if (!take(")"))
                fail("expected , or ) in the module header");
        }
        if (!take(";"))
            fail("expected ; after the module header");
    }

    void body(Model &m) {
        while (true) {
            if (!more())
                throw InputError(path, m.line, "module " + m.name + " has no endmodule");
            int at_line = line();
            std::string word = next("endmodule");
            if (word == "endmodule")
                return;
            if (word == "module")
                throw InputError(path, m.line, "module " + m.name + " has no endmodule");

            if (direction_words.count(word)) {
                take("wire") || take("reg");
                do {
                    int port_line = line();
                    std::string port = name("a port name");
                    if (std::find(m.ports.begin(), m.ports.end(), port) == m.ports.end())
                        throw InputError(path, port_line,
                                         port + " is declared " + word + " but is not in the port list of module " + m.name);
                    declare(m, port, word, port_line);
                } while (take(","));
                if (!take(";"))
                    fail("expected , or ; in the " + word + " declaration");
                continue;
            }

            if (skipped.count(word)) {
                while (!take(";")) {
                    if (!more() || peek() == "endmodule" || peek() == "module")
                        throw InputError(path, at_line, "the " + word + " statement has no ;");
                    ++at;
                }
                continue;
            }
            throw InputError(path, at_line, "cannot read the statement that begins with '" + word + "'");
        }
    }
};

}

void read_directions(const std::string &path, Subckt &s) {
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw InputError(path, 0, "cannot read the Verilog model");
    std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
    if (in.bad())
        throw InputError(path, 0, "cannot read the Verilog model");

    Model m = Reader(path, tokenize(path, text)).read(s.name);

    // ports on both sides
    for (const auto &port : m.ports)
        if (std::find(s.ports.begin(), s.ports.end(), port) == s.ports.end()) {
            int at_line = m.declared_at.count(port) ? m.declared_at[port] : m.line;
            throw InputError(path, at_line, "port " + port + " of the Verilog model is not a port of the schematic");
        }
    for (const auto &port : s.ports)
        if (!m.directions.count(port))
            throw InputError(path, m.line, "port " + port + " of the schematic has no direction in the Verilog model");
    s.directions = m.directions;
}

}
