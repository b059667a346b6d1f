// Leodub transmit FFE, IBIS-AMI model

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

namespace {

constexpr int tap_count = 5;
constexpr int full_code = 15;
const char *const tap_names[tap_count] = {"pre", "main", "post1", "post2", "post3"};
const int full_scale_units[tap_count] = {4, 10, 6, 6, 4};
const int lowest_code[tap_count] = {-15, 0, -15, -15, -15};
// clamp in code units, as the register block holds it: 360 is 26.4 mA at 1.1 times the first full scales
constexpr int tap_limit = 360;
constexpr double milliamps_per_unit = 1.1 / full_code;
constexpr double longest_delay_ps = 100.0;

struct Model {
    double weights[tap_count] = {};
    double delays_ps[tap_count] = {};
    long whole[tap_count] = {};
    double fraction[tap_count] = {};
    long reach = 0;
    long samples_per_bit = 0;
    std::vector<double> history;
    std::string message;
    std::string parameters_out;
    bool ready = false;
};

// Leaf pairs (name value) of an AMI parameter string, at any depth of the tree
bool read_leaves(const std::string &text, std::map<std::string, std::string> &leaves, std::string &problem)
{
    std::vector<std::string> tokens;
    for (size_t index = 0; index < text.size();) {
        char character = text[index];
        if (std::isspace(static_cast<unsigned char>(character))) {
            ++index;
        } else if (character == '(' || character == ')') {
            tokens.emplace_back(1, character);
            ++index;
        } else if (character == '"') {
            size_t end = text.find('"', index + 1);
            if (end == std::string::npos) {
                problem = "unterminated string in the parameter string";
                return false;
            }
            tokens.push_back(text.substr(index, end - index + 1));
            index = end + 1;
        } else {
            size_t end = index;
            while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end])) && text[end] != '('
                   && text[end] != ')')
                ++end;
            tokens.push_back(text.substr(index, end - index));
            index = end;
        }
    }

    int depth = 0;
    for (size_t index = 0; index < tokens.size(); ++index) {
        if (tokens[index] == "(") {
            ++depth;
            bool leaf = index + 3 < tokens.size() && tokens[index + 1] != "(" && tokens[index + 1] != ")"
                        && tokens[index + 2] != "(" && tokens[index + 2] != ")" && tokens[index + 3] == ")";
            if (leaf)
                leaves[tokens[index + 1]] = tokens[index + 2];
        } else if (tokens[index] == ")") {
            if (--depth < 0) {
                problem = "unbalanced parentheses in the parameter string";
                return false;
            }
        }
    }
    if (depth != 0) {
        problem = "unbalanced parentheses in the parameter string";
        return false;
    }
    return true;
}

bool read_parameters(const char *text, int codes[tap_count], double delays_ps[tap_count], std::string &problem)
{
    if (text == nullptr) {
        problem = "no parameter string";
        return false;
    }
    std::map<std::string, std::string> leaves;
    if (!read_leaves(text, leaves, problem))
        return false;

    for (int tap = 0; tap < tap_count; ++tap) {
        auto found = leaves.find(tap_names[tap]);
        if (found == leaves.end()) {
            problem = std::string("missing parameter ") + tap_names[tap];
            return false;
        }
        const char *start = found->second.c_str();
        char *end = nullptr;
        long value = std::strtol(start, &end, 10);
        if (end == start || *end != '\0') {
            problem = std::string("parameter ") + tap_names[tap] + " is '" + found->second + "', not an integer";
            return false;
        }
        if (value < lowest_code[tap] || value > full_code) {
            std::ostringstream stream;
            stream << "code " << value << " of " << tap_names[tap] << " is outside " << lowest_code[tap] << " to "
                   << full_code;
            problem = stream.str();
            return false;
        }
        codes[tap] = static_cast<int>(value);
    }

    for (int tap = 0; tap < tap_count; ++tap) {
        std::string name = std::string(tap_names[tap]) + "_delay";
        auto found = leaves.find(name);
        if (found == leaves.end()) {
            problem = "missing parameter " + name;
            return false;
        }
        const char *start = found->second.c_str();
        char *end = nullptr;
        double value = std::strtod(start, &end);
        if (end == start || *end != '\0' || !std::isfinite(value)) {
            problem = "parameter " + name + " is '" + found->second + "', not a number";
            return false;
        }
        if (value < 0.0 || value > longest_delay_ps) {
            std::ostringstream stream;
            stream << name << " " << value << " ps is outside 0 to " << longest_delay_ps << " ps";
            problem = stream.str();
            return false;
        }
        delays_ps[tap] = value;
    }

    // same integer sum as the register block, so exactly 26.4 mA passes
    int sum = 0;
    for (int tap = 0; tap < tap_count; ++tap)
        sum += std::abs(codes[tap]) * full_scale_units[tap];
    if (sum > tap_limit) {
        std::ostringstream stream;
        stream.precision(3);
        stream << "tap sum " << sum * milliamps_per_unit << " mA is over the " << tap_limit * milliamps_per_unit
               << " mA clamp";
        problem = stream.str();
        return false;
    }
    return true;
}

// Tap k reads the input k bits and its own delay back. A delay between samples is taken by linear
// interpolation between the two samples around it, which is honest while the sample interval is short
// against the edges.
void place_taps(Model &model, double sample_interval)
{
    model.reach = 0;
    for (int tap = 0; tap < tap_count; ++tap) {
        double samples = tap * model.samples_per_bit + model.delays_ps[tap] * 1e-12 / sample_interval;
        model.whole[tap] = static_cast<long>(std::floor(samples));
        model.fraction[tap] = samples - model.whole[tap];
        model.reach = std::max(model.reach, model.whole[tap] + 1);
    }
}

// One output sample from the input up to and including index, which reads zero before start
double tap_sum(const Model &model, const double *input, long index, long start)
{
    double sum = 0.0;
    for (int tap = 0; tap < tap_count; ++tap) {
        long nearer = index - model.whole[tap];
        double later = nearer >= start ? input[nearer] : 0.0;
        double earlier = nearer - 1 >= start ? input[nearer - 1] : 0.0;
        sum += model.weights[tap] * ((1.0 - model.fraction[tap]) * later + model.fraction[tap] * earlier);
    }
    return sum;
}

// Filter one block in place, with history from earlier blocks
void filter(Model &model, double *wave, long size)
{
    std::vector<double> joined(model.history);
    joined.insert(joined.end(), wave, wave + size);
    for (long index = 0; index < size; ++index)
        wave[index] = tap_sum(model, joined.data(), model.reach + index, 0);
    model.history.assign(joined.end() - model.reach, joined.end());
}

}  // namespace

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval, double bit_time,
              char *AMI_parameters_in, char **AMI_parameters_out, void **AMI_memory_handle, char **msg)
{
    (void)aggressors;
    auto model = std::make_unique<Model>();
    model->parameters_out = "(leodub_tx)";
    if (AMI_parameters_out != nullptr)
        *AMI_parameters_out = const_cast<char *>(model->parameters_out.c_str());

    // refuse a bad set-up, but still hand back the memory so that AMI_Close frees the message
    int codes[tap_count] = {};
    double delays_ps[tap_count] = {};
    std::string problem;
    double ratio = sample_interval > 0 ? bit_time / sample_interval : 0.0;
    long samples = std::lround(ratio);
    if (impulse_matrix == nullptr || row_size < 1) {
        problem = "no impulse response";
    } else if (samples < 1 || std::fabs(ratio - samples) > 1e-6 * ratio) {
        std::ostringstream stream;
        stream << "bit_time " << bit_time << " s is not a whole number of sample intervals of " << sample_interval
               << " s";
        problem = stream.str();
    } else {
        read_parameters(AMI_parameters_in, codes, delays_ps, problem);
    }

    if (problem.empty()) {
        for (int tap = 0; tap < tap_count; ++tap) {
            model->weights[tap] = static_cast<double>(full_scale_units[tap]) / full_scale_units[1] * codes[tap] / full_code;
            model->delays_ps[tap] = delays_ps[tap];
        }
        model->samples_per_bit = samples;
        place_taps(*model, sample_interval);
        model->history.assign(model->reach, 0.0);

        // the through channel's impulse response, filtered in place; crosstalk rows are left alone
        std::vector<double> response(impulse_matrix, impulse_matrix + row_size);
        for (long index = 0; index < row_size; ++index)
            impulse_matrix[index] = tap_sum(*model, response.data(), index, 0);
        model->ready = true;

        std::ostringstream stream;
        stream << "leodub_tx: codes";
        for (int tap = 0; tap < tap_count; ++tap)
            stream << " " << tap_names[tap] << " " << codes[tap];
        stream << ", delays";
        for (int tap = 0; tap < tap_count; ++tap)
            stream << " " << tap_names[tap] << " " << delays_ps[tap] << " ps";
        stream << ", " << samples << " samples a bit";
        model->message = stream.str();
    } else {
        model->message = "leodub_tx: " + problem;
    }

    if (msg != nullptr)
        *msg = const_cast<char *>(model->message.c_str());
    bool ready = model->ready;
    if (AMI_memory_handle != nullptr)
        *AMI_memory_handle = model.release();
    return ready ? 1 : 0;
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out, void *AMI_memory)
{
    (void)clock_times;
    auto *model = static_cast<Model *>(AMI_memory);
    if (model == nullptr || !model->ready || (wave == nullptr && wave_size > 0) || wave_size < 0)
        return 0;
    if (AMI_parameters_out != nullptr)
        *AMI_parameters_out = const_cast<char *>(model->parameters_out.c_str());
    filter(*model, wave, wave_size);
    return 1;
}

long AMI_Close(void *AMI_memory)
{
    delete static_cast<Model *>(AMI_memory);
    return 1;
}

}
